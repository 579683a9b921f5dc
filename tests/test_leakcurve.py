import math
from pathlib import Path

import pytest

from knit import leakcurve

CASE = Path(__file__).resolve().parent / "cases" / "leakcurve" / "leakcurve.csv"
PORTS = "IN INA OUT OUTS VREST IDIS VTOP VSH HOLD LCOMP LHOLD POR VBP VBPC VBN VBNC VDDA VSSA"


# NETLIST

def test_subckt_ports_joins_continuations_and_drops_parameters():
    text = "* x\n.SUBCKT knit_core IN INA OUT\n+ VDDA VSSA w=2\n+ VBP\nM1 a b c d nmos\n.ends\n.subckt knit_core2 X Y\n"
    assert leakcurve.subckt_ports(text, "knit_core") == ["in", "ina", "out", "vdda", "vssa", "vbp"]
    assert leakcurve.subckt_ports(text, "knit_core2") == ["x", "y"]
    with pytest.raises(leakcurve.LeakCurveError):
        leakcurve.subckt_ports(text, "knit_cor")


def tree(tmp_path, extracted=None):
    cells = tmp_path / "cells"
    cells.mkdir(parents=True)
    (cells / "knit_core.spice").write_text(f".subckt knit_core {PORTS}\n.ends\n")
    for name in leakcurve.CELLS + leakcurve.SCHEMATIC_CORE:
        (cells / f"{name}.spice").write_text(f".subckt {name} A B\n.ends\n")
    if extracted is not None:
        (tmp_path / "build" / "extracted").mkdir(parents=True)
        (tmp_path / "build" / "extracted" / "knit_core.spice").write_text(extracted)
    return tmp_path


def test_cells_schematic_without_an_extraction(tmp_path):
    text, source = leakcurve.cells(tree(tmp_path))
    assert ".subckt knit_csa" in text and ".subckt knit_discharge" in text and ".subckt knit_bias" in text
    assert source.startswith("every block as schematic") and "make extract has built none" in source


def test_cells_extracted_when_its_ports_match(tmp_path):
    root = tree(tmp_path, f".SUBCKT knit_core {PORTS.lower()}\nR1 a b 1\n.ENDS\n")
    text, source = leakcurve.cells(root)
    assert source.startswith("extracted core") and "R1 a b 1" in text
    assert ".subckt knit_csa" not in text and ".subckt knit_bias" in text
    text, source = leakcurve.cells(root, schematic=True)
    assert "R1 a b 1" not in text and "--schematic" in source


def test_cells_schematic_when_the_layout_lacks_ports(tmp_path):
    old = PORTS.replace(" OUTS", "").replace(" LCOMP LHOLD POR", "")
    text, source = leakcurve.cells(tree(tmp_path, f".subckt knit_core {old}\n.ends\n"))
    assert source.startswith("every block as schematic") and "missing outs lcomp lhold por" in source
    assert ".subckt knit_csa" in text
    # the same ports in another order would be wired wrong, so they do not match
    swapped = PORTS.replace("IN INA", "INA IN")
    _, source = leakcurve.cells(tree(tmp_path / "b", f".subckt knit_core {swapped}\n.ends\n"))
    assert source.startswith("every block as schematic")


# STATES

def test_rest_state():
    assert leakcurve.rest_state(1.19, 1.2) is True
    assert leakcurve.rest_state(8e-8, 9e-8) is False
    for hmin, hmax in ((0.0, 1.2), (0.5, 0.6), (1.2, 0.0), (math.nan, 1.2)):
        with pytest.raises(leakcurve.LeakCurveError):
            leakcurve.rest_state(hmin, hmax)


def wave(rise, fall, stop, step=1e-9):
    t = [k * step for k in range(int(round(stop / step)) + 1)]
    return t, [1.2 if rise <= ti and (fall is None or ti < fall) else 0.0 for ti in t]


def test_hit_width_known_pulse():
    t, hit = wave(43e-9, 313e-9, 650e-9)
    assert leakcurve.hit_width(t, hit) == pytest.approx(270.0, abs=1.0)


def test_hit_width_held_needs_the_whole_span():
    t, hit = wave(43e-9, None, 650e-9)
    assert leakcurve.hit_width(t, hit) is None
    t, hit = wave(43e-9, None, 5e-6, step=10e-9)
    assert leakcurve.hit_width(t, hit) == leakcurve.HELD
    dip = [0.6 if 4e-6 < ti < 4.1e-6 else h for ti, h in zip(t, hit)]
    with pytest.raises(leakcurve.LeakCurveError):
        leakcurve.hit_width(t, dip)


def test_hit_width_needs_one_pulse():
    t, one = wave(43e-9, 100e-9, 650e-9)
    two = [max(a, b) for a, b in zip(one, wave(300e-9, 400e-9, 650e-9)[1])]
    for hit in ([0.0] * len(t), two):
        with pytest.raises(leakcurve.LeakCurveError):
            leakcurve.hit_width(t, hit)


# RECORD

def test_record_round_trip(tmp_path):
    heading, rows = leakcurve.read_record(CASE)
    assert heading[0].startswith("test input")
    low = {r["leak_na"]: r for r in rows if r["lcomp"] == 0}
    assert low[5.0]["tot_40_ns"] == 976.96 and low[10.0]["tot_10_ns"] == leakcurve.HELD
    assert low[10.0]["threshold_fc"] == 0.305 and low[20.0]["threshold_fc"] == leakcurve.HELD
    out = tmp_path / "r.csv"
    leakcurve.write_record(out, rows, heading)
    assert leakcurve.read_record(out) == (heading, rows)


@pytest.mark.parametrize("old, new", [("872.00", "872.0x"), ("1,60,", "1,65,"), ("0,60,", "1,60,"),
                                      ("threshold_fc", "thr_fc"), (",held,held,0.305", ",held,,0.305"),
                                      ("1,0,8.400", "1,0,inf")])
def test_record_garbled_fails(tmp_path, old, new):
    text = CASE.read_text()
    assert old in text
    bad = tmp_path / "bad.csv"
    bad.write_text(text.replace(old, new, 1))
    with pytest.raises(leakcurve.LeakCurveError):
        leakcurve.read_record(bad)


def test_record_missing_fails(tmp_path):
    with pytest.raises(leakcurve.LeakCurveError):
        leakcurve.read_record(tmp_path / "none.csv")
    short = tmp_path / "short.csv"
    short.write_text("\n".join(CASE.read_text().splitlines()[:-1]) + "\n")
    with pytest.raises(leakcurve.LeakCurveError):
        leakcurve.read_record(short)


# FIGURE

def test_label_names_the_run_and_the_netlist():
    run = "generated by knit/leakcurve.py (make leakcurve) on 2026-12-23 from commit abc1234"
    tt = "tt (1.2 V, 27 C), TRIM_TT = 32"
    assert leakcurve.label([run, tt, "netlist: extracted core (build/extracted/knit_core.spice), other blocks schematic"]) \
        == "2026-12-23 from commit abc1234, extracted core"
    assert leakcurve.label([run, tt, "netlist: every block as schematic with its estimated wire loads, because the "
                                     "extracted core's ports are not the schematic's"]).endswith(", schematic core")
    for heading in (["test input"], [run, tt], [run.replace(" on ", " at "), tt, "netlist: x"]):
        with pytest.raises(leakcurve.LeakCurveError):
            leakcurve.label(heading)


def test_plot_draws_and_refuses_a_failed_point(tmp_path):
    _, rows = leakcurve.read_record(CASE)
    png = tmp_path / "leakage.png"
    leakcurve.plot(rows, png, "test")
    assert png.read_bytes()[:8] == b"\x89PNG\r\n\x1a\n"
    rows[3]["tot_40_ns"] = leakcurve.FAILED
    with pytest.raises(leakcurve.LeakCurveError):
        leakcurve.plot(rows, tmp_path / "failed.png", "test")
    assert not (tmp_path / "failed.png").exists()
