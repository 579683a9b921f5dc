import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "doc"))
import plots  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases" / "plots"


def table(tmp_path, text=None):
    run = tmp_path / "run"
    (run / "spec").mkdir(parents=True)
    (run / "spec" / "values.csv").write_text(text if text is not None else (CASES / "values.csv").read_text())
    out = tmp_path / "rows.md"
    plots.rows_table(run, out)
    return {line.split("|")[1].strip(): [c.strip() for c in line.split("|")[1:-1]]
            for line in out.read_text().splitlines()[2:]}


def test_rows_min_typical_max(tmp_path):
    rows = table(tmp_path)
    name, unit, low, tt, ss, ff, high, source = rows["inl"]
    assert (low, tt, ss, ff, high, source) == ("0.3", "0.37", "0.45", "0.3", "0.45", "extracted")


def test_rows_samples_crossings_and_model(tmp_path):
    rows = table(tmp_path)
    assert rows["trim"][2:4] == ["0.01", "2 samples"] and rows["trim"][6] == "0.05"
    assert rows["trim_untrimmed_sigma"][3] == "0.68 (sigma of 2 samples)"
    assert rows["margin"][4] == "22.4 (temp=85 vdd=1.08)" and rows["margin"][2] == "10.1"
    assert rows["model"][7] == "model"


def test_rows_garbled_input_fails(tmp_path):
    with pytest.raises(ValueError):
        table(tmp_path, "row,where,value,unit,netlist\ninl,tt,abc,%,extracted\n")
    with pytest.raises(plots.PlotError):
        table(tmp_path / "b", "row,where,value,unit,netlist\ninl,nowhere,1,%,extracted\n")


def test_transistor_points_need_all_eight(tmp_path):
    folder = tmp_path / "spec" / "inl" / "tt"
    folder.mkdir(parents=True)
    lines = [f"  shot main {q:7.3f} fC: pulses 1, tot {200 + 20 * q:.2f} ns, lead 30 ns" for q in range(6, 14)]
    (folder / "post.log").write_text("\n".join(lines))
    assert plots.transistor_tot(tmp_path, "tt")[0] == (6.0, 320.0)
    (folder / "post.log").write_text("\n".join(lines[:7]))
    with pytest.raises(plots.PlotError):
        plots.transistor_tot(tmp_path, "tt")
