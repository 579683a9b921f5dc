import math
import subprocess
from pathlib import Path

import pytest

from knit import model, spice, waves

ROOT = Path(__file__).resolve().parents[1]


def pulse(eta=1.0, q=25e-15, idis=50e-9, cf=150e-15, a=0.03, dt=0.1e-9, stop=1.4e-6, hold=True, leak=0.0):
    """OUT of the paper model for a rectangular 60 ns charge at 20 ns, by Euler steps, and
    HOLD's level. With HOLD, M1 is cut from OUT 8 mV under the rest until OUT is back 4 mV
    under it, and LEAK (C) passes into IN over the hold's first 5 ns."""
    t, out, held, v, on, since = [], [], [], 0.8, False, 0.0
    i_q = q / 60e-9
    for n in range(int(stop / dt)):
        now = n * dt
        if hold and not on and v < 0.792:
            on, since = True, now
        elif on and v > 0.796:
            on = False
        i_in = i_q if 20e-9 <= now < 80e-9 else 0.0
        i_leak = leak / 5e-9 if on and now - since < 5e-9 else 0.0
        t.append(now)
        out.append(v)
        held.append(1.0 if on else 0.0)
        k = 1.0 if on else model.knee(0.8 - v, a)
        v += dt * (-eta * i_in - i_leak + idis * k) / cf
    return t, out, held


# KNEE

def test_knee_fit_known_answer():
    x = [0.002 * k for k in range(1, 76)]
    i = [52e-9 * (1 - math.exp(-v / 0.031)) for v in x]
    idis, a, rms = model.knee_fit(x, i)
    assert idis == pytest.approx(52e-9, rel=2e-3)
    assert a == pytest.approx(0.031, rel=3e-3)
    assert rms < 1e-11


def test_knee_fit_with_id_held():
    x = [0.002 * k for k in range(1, 76)]
    i = [52e-9 * (1 - math.exp(-v / 0.031)) for v in x]
    idis, a, rms = model.knee_fit(x, i, 52e-9)
    assert idis == 52e-9
    assert a == pytest.approx(0.031, rel=3e-3)
    # a wrong ID is kept, and the residual shows it
    assert model.knee_fit(x, i, 26e-9)[2] > 1e-9


def test_knee_fit_needs_points_below_the_rest():
    with pytest.raises(model.ModelError):
        model.knee_fit([0.01, 0.02], [1e-9, 2e-9])
    with pytest.raises(model.ModelError):
        model.knee_fit([-0.01, 0.02, 0.03], [1e-9, 2e-9, 3e-9])


def test_knee_is_the_model_law_with_its_tangent_above_the_rest():
    assert model.knee(0.03, 0.03) == pytest.approx(1 - math.exp(-1))
    assert model.knee(-0.003, 0.03) == pytest.approx(-0.1)
    assert model.knee(0.0, 0.03) == 0.0


def test_current_at_the_far_end():
    i = [40e-9, 45e-9, 50e-9, 51e-9]
    x = [0.05, 0.10, 0.25, 0.45]
    assert model.current_at(i, x, 0.3) == pytest.approx(50.25e-9)
    with pytest.raises(model.ModelError):
        model.current_at(i, x, 0.5)


def test_far_current_drops_the_first_point():
    i = [49.5e-9, 49.6e-9, 49.7e-9, 49.8e-9, 49.9e-9]
    x = [0.31, 0.12, 0.20, 0.40, 0.45]
    # the first point, off the curve, is left out: kept, it would be a fall of 0.19 V
    assert model.far_current(i, x, 0.3) == pytest.approx(49.75e-9)
    with pytest.raises(model.ModelError):
        model.far_current([49.4e-9] + i, [0.1] + x, 0.3)
    # past the level OUT may come back off the rail, as the sweep lands on HIT's other state
    assert model.far_current(i + [50.0e-9], x + [0.35], 0.3) == pytest.approx(49.75e-9)


@pytest.mark.parametrize("x", [[0.1, 0.12, 0.20, 0.15, 0.40], [0.1, 0.12, 0.2], [0.1, 0.12, 0.2, 0.25, 0.28]])
def test_far_current_bad_sweeps(x):
    # OUT rising back before the level, too few points, no crossing
    with pytest.raises(model.ModelError):
        model.far_current([49.5e-9 + 0.1e-9 * k for k in range(len(x))], x, 0.3)


# HOLD

def test_hold_level_about_half_the_supply():
    assert model.hold_level(0.6, 1.2) == pytest.approx(0.5)
    assert model.hold_level(1.2, 1.2) > 0.999
    assert model.hold_level(0.0, 1.2) < 0.001
    assert model.hold_level(0.54, 1.08) == pytest.approx(0.5)


def test_held_knee_cuts_m1():
    assert model.held_knee(0.01, 0.03, 1.0) == 1.0
    assert model.held_knee(-0.01, 0.03, 1.0) == 1.0
    assert model.held_knee(0.01, 0.03, 0.0) == pytest.approx(model.knee(0.01, 0.03))


# LEAKAGE

def test_rest_drop_known_answer():
    assert model.rest_drop(50e-9, 10e-9, 0.03, lcomp=False) == pytest.approx(0.03 * math.log(1.25))
    assert model.rest_drop(50e-9, 10e-9, 0.03, lcomp=False) == pytest.approx(6.694e-3, rel=1e-3)
    assert model.rest_drop(50e-9, 10e-9, 0.03, lcomp=True) == 0.0
    assert model.rest_drop(50e-9, 0.0, 0.03, lcomp=False) == 0.0


@pytest.mark.parametrize("args", [(50e-9, 50e-9, 0.03), (50e-9, 60e-9, 0.03), (50e-9, -1e-9, 0.03),
                                  (0.0, 0.0, 0.03), (50e-9, 10e-9, 0.0)])
def test_rest_drop_needs_a_rest_current(args):
    with pytest.raises(model.ModelError):
        model.rest_drop(*args, lcomp=False)


def test_rest_current_follows_the_shift_in_both_signs():
    # the running loop's rest 1 mV above the reset one: the knee's tangent, M1 at 1 + 1/30 of ID
    assert model.rest_current(50e-9, 0.03, 1e-3) == pytest.approx(50e-9 * (1 + 1 / 30))
    # 1 mV below: the knee itself
    assert model.rest_current(50e-9, 0.03, -1e-3) == pytest.approx(50e-9 * math.exp(-1 / 30))
    assert model.rest_current(50e-9, 0.03, 0.0) == 50e-9
    with pytest.raises(model.ModelError):
        model.rest_current(50e-9, 0.0, 1e-3)


def test_pulse_response_ramp_with_leakage():
    # held ramp (ID - IL)/Cf with LCOMP low, ID/Cf with the sink; the start is each mode's rest
    p = model.Params(id=50e-9, cf=125e-15, eta=1.0, a=0.03, tau=1e-9, vrest=0.8, vtop=0.8, vin=0.3,
                     vfloor=0.2, il=10e-9)
    t = [0.0, 100e-9, 200e-9]
    hold = ([0.0, 1e-9, 1.2e-9], [0.0, 0.0, 1.0])
    low = model.pulse_response(p, t, 0.0, 0.0, hold, lcomp=False)
    high = model.pulse_response(p, t, 0.0, 0.0, hold, lcomp=True)
    assert (low[2] - low[1]) / 100e-9 == pytest.approx(40e-9 / 125e-15, rel=1e-3)
    assert (high[2] - high[1]) / 100e-9 == pytest.approx(50e-9 / 125e-15, rel=1e-3)
    assert low[0] == pytest.approx(0.8 - 0.03 * math.log(1.25))
    assert high[0] == 0.8


def test_held_width_follows_hit():
    hit = [(100e-9, 400e-9)]
    assert model.held_width(hit, [(100.3e-9, 400.2e-9)]) == pytest.approx((300e-9, 299.9e-9))


@pytest.mark.parametrize("hold", [[], [(100.3e-9, None)], [(100.3e-9, 200e-9), (210e-9, 400.2e-9)],
                                  [(99e-9, 400.2e-9)], [(100.3e-9, 420e-9)]])
def test_held_width_needs_hold_with_hit(hold):
    with pytest.raises(model.ModelError):
        model.held_width([(100e-9, 400e-9)], hold)


def test_held_width_needs_one_hit():
    with pytest.raises(model.ModelError):
        model.held_width([], [(100.3e-9, 400.2e-9)])


def test_resample_holds_the_ends():
    assert model.resample([1.0, 3.0], [0.0, 1.0], 1.0, 5) == pytest.approx([0.0, 0.0, 0.5, 1.0, 1.0])


# CROSSINGS AND RAMP

def test_crossing_direction():
    t = [0, 1, 2, 3, 4]
    y = [0, 2, 0, 2, 0]
    assert model.crossing(t, y, 1.0, 0.0, rising=True) == pytest.approx(0.5)
    assert model.crossing(t, y, 1.0, 0.0, rising=False) == pytest.approx(1.5)
    assert model.crossing(t, y, 1.0, 1.6, rising=True) == pytest.approx(2.5)
    with pytest.raises(model.ModelError):
        model.crossing(t, y, 3.0, 0.0, rising=True)


def test_ramp_slope_known_answer():
    t, out, held = pulse(idis=50e-9, cf=150e-15, a=0.03)
    assert model.ramp_slope(t, out, 0.8, held) == pytest.approx(50e-9 / 150e-15, rel=1e-3)


def test_ramp_slope_needs_the_hold():
    # without the hold the window lies in the knee, where OUT rises slower than ID/Cf
    t, out, held = pulse(hold=False)
    with pytest.raises(model.ModelError):
        model.ramp_slope(t, out, 0.8, held)
    with pytest.raises(model.ModelError):
        model.ramp_slope(t, out, 0.8, held[:-1])


def test_ramp_slope_needs_a_pulse():
    with pytest.raises(model.ModelError):
        model.ramp_slope([0, 1, 2], [0.8, 0.8, 0.8], 0.8, [1.0, 1.0, 1.0])


# CHARGE BALANCE

@pytest.mark.parametrize("eta", [0.9, 1.0])
def test_discharged_known_answer(eta):
    t, out, held = pulse(eta=eta, leak=2e-15)
    assert model.discharged(t, out, 0.8, 50e-9, 0.03, held) == pytest.approx(eta * 25e-15 + 2e-15, rel=3e-3)


def test_discharged_needs_the_pulse_over():
    t, out, held = pulse(stop=0.3e-6)
    with pytest.raises(model.ModelError):
        model.discharged(t, out, 0.8, 50e-9, 0.03, held)
    t, out, held = pulse()
    with pytest.raises(model.ModelError):
        model.discharged(t, out, 0.8, 50e-9, 0.03, held[1:])


def test_charge_line_known_answer_in_both_orders():
    balances = {25e-15: 0.98 * 25e-15 + 1.5e-15, 60e-15: 0.98 * 60e-15 + 1.5e-15}
    for order in (balances, dict(reversed(balances.items()))):
        eta, qhold = model.charge_line(order)
        assert eta == pytest.approx(0.98)
        assert qhold == pytest.approx(1.5e-15)


def test_charge_line_from_pulses():
    balances = {q: model.discharged(*pulse(q=q, leak=2e-15)[:2], 0.8, 50e-9, 0.03, pulse(q=q, leak=2e-15)[2])
                for q in (25e-15, 40e-15)}
    eta, qhold = model.charge_line(balances)
    assert eta == pytest.approx(1.0, rel=5e-3)
    assert qhold == pytest.approx(2e-15, rel=0.05)


@pytest.mark.parametrize("balances", [{25e-15: 26e-15}, {25e-15: 26e-15, 0.0: 1e-15},
                                      {25e-15: 20e-15, 60e-15: 60e-15}, {25e-15: 26e-15, 60e-15: 20e-15}])
def test_charge_line_bad_inputs(balances):
    with pytest.raises(model.ModelError):
        model.charge_line(balances)


# PULSE FIT

def test_pulse_fit_known_answer():
    p = model.Params(id=50e-9, cf=150e-15, eta=1.0, a=0.03, tau=45e-9, vrest=0.8, vtop=0.8, vin=0.3,
                     vfloor=0.2, qhold=1.5e-15)
    t = [k * 2e-9 for k in range(600)]
    hold = ([0.0, 60e-9, 60.2e-9, 700e-9, 700.2e-9, 1.2e-6], [0.0, 0.0, 1.0, 1.0, 0.0, 0.0])
    out = model.pulse_response(p, t, 25e-15, 20e-9, hold)
    start = model.replace(p, cf=140e-15, tau=20e-9)
    cf, tau, rms = model.pulse_fit(start, t, out, 25e-15, 20e-9, hold)
    assert cf == pytest.approx(150e-15, rel=5e-3)
    assert tau == pytest.approx(45e-9, rel=2e-2)
    assert rms < 1e-4


def test_pulse_response_ramps_at_id_over_cf_while_held():
    p = model.Params(id=50e-9, cf=125e-15, eta=1.0, a=0.03, tau=1e-9, vrest=0.8, vtop=0.8, vin=0.3,
                     vfloor=0.2)
    t = [0.0, 100e-9, 200e-9]
    out = model.pulse_response(p, t, 0.0, 0.0, ([0.0, 1e-9, 1.2e-9], [0.0, 0.0, 1.0]))
    assert (out[2] - out[1]) / 100e-9 == pytest.approx(50e-9 / 125e-15, rel=1e-3)
    assert model.pulse_response(p, t, 0.0, 0.0) == pytest.approx([0.8] * 3)


def test_pulse_response_passes_the_hold_charge_once():
    p = model.Params(id=1e-18, cf=100e-15, eta=1.0, a=0.03, tau=1e-9, vrest=0.8, vtop=0.8, vin=0.3,
                     vfloor=0.2, qhold=2e-15)
    hold = ([0.0, 50e-9, 50.2e-9, 150e-9, 150.2e-9], [0.0, 0.0, 1.0, 1.0, 0.0])
    out = model.pulse_response(p, [0.0, 140e-9, 300e-9], 0.0, 0.0, hold)
    assert out[0] - out[1] == pytest.approx(0.02, rel=1e-2)
    assert out[2] == pytest.approx(out[1], abs=2e-4)


def test_pulse_response_falls_by_the_charge_over_cf():
    p = model.Params(id=1e-15, cf=100e-15, eta=1.0, a=0.03, tau=1e-9, vrest=0.8, vtop=0.8, vin=0.3,
                     vfloor=0.2)
    out = model.pulse_response(p, [0.0, 200e-9], 10e-15, 20e-9)
    assert out[0] - out[1] == pytest.approx(0.1, rel=1e-2)


def test_pulse_fit_needs_a_waveform():
    p = model.Params(id=50e-9, cf=150e-15, eta=1.0, a=0.03, tau=45e-9, vrest=0.8, vtop=0.8, vin=0.3,
                     vfloor=0.2)
    with pytest.raises(model.ModelError):
        model.pulse_fit(p, [0.0, 1e-9], [0.8, 0.8], 25e-15, 20e-9)


# DECKS

def test_core_ports_from_the_subckt():
    text = (".subckt knit_core IN INA OUT VREST IDIS VTOP VSH HOLD LCOMP LHOLD POR VBP\n"
            "+ VBPC VBN VBNC VDDA VSSA\n.ends\n")
    assert model.core_ports(text)[6:12] == ["VSH", "HOLD", "LCOMP", "LHOLD", "POR", "VBP"]
    assert len(model.core_ports(text)) == 17
    for pin in (" HOLD", " LCOMP", " LHOLD", " POR"):
        with pytest.raises(model.ModelError):
            model.core_ports(text.replace(pin, "", 1))
    with pytest.raises(model.ModelError):
        model.core_ports("* nothing here\n")


def test_model_ports_are_the_modules():
    va = (ROOT / "model" / "knit_core.va").read_text()
    header = va[va.index("module knit_core_model("):].split(")")[0]
    assert tuple(header.split("(")[1].replace(" ", "").split(",")) == model.MODEL_PORTS


def test_knee_frontend_ties_only_the_core_hold_and_lcomp_to_vssa():
    source = (ROOT / "cells" / "knit_frontend.spice").read_text()
    ports = model.core_ports()
    tied = [ports.index("HOLD"), ports.index("LCOMP")]
    core = model.instance_nodes(source, "knit_core")
    knee = model.instance_nodes(model.knee_frontend(source), "knit_core")
    assert [knee[k] for k in tied] == [core[ports.index("VSSA")]] * 2
    assert [n for k, n in enumerate(knee) if k not in tied] == [n for k, n in enumerate(core) if k not in tied]
    assert model.instance_nodes(model.knee_frontend(source), "knit_disc") == model.instance_nodes(source, "knit_disc")


def test_op_nodesets_known_answer():
    lines = ["Note: Starting source stepping", "in = 2.852099e-01", "v.xb.xsa.vs#branch = -4.29e-04",
             "xfe.xcore.x2.vgm = 2.054002e-01", "n.xfe.xcore.x2.xm2.nsg13_lv_nmos#gp = 1.0e-01",
             " Reference value :  0.00000e+00"]
    assert model.op_nodesets(lines) == [".nodeset v(in)=0.2852099", ".nodeset v(xfe.xcore.x2.vgm)=0.2054002"]


def test_settled_refuses_the_pseudo_transient():
    out = ["Note: Starting source stepping", "Note: Source stepping completed", "vrest = 8.2e-01"]
    assert model.settled(out, "the rest") == out
    with pytest.raises(model.ModelError):
        model.settled(out + ["Note: Transient op started", "Note: Transient op finished successfully"], "the rest")


@pytest.mark.parametrize("lines", [[], ["Note: nothing"], ["in = 2.85e-01", "out = nan"],
                                   ["in = 2.85e-01", "out = 8.2e-01V"]])
def test_op_nodesets_bad_inputs(lines):
    with pytest.raises(model.ModelError):
        model.op_nodesets(lines)


def test_hold_wired_from_the_discriminator():
    source = (ROOT / "cells" / "knit_frontend.spice").read_text()
    model.hold_wired(source)
    with pytest.raises(model.ModelError):
        model.hold_wired(model.knee_frontend(source))
    with pytest.raises(model.ModelError):
        model.hold_wired(source.replace("knit_disc", "knit_nothing"))


# THE ROW'S FIGURE

def test_tot_err_pct_picks_the_worst_in_both_orders():
    tr = {10.0: 400.0, 40.0: 1000.0}
    assert model.tot_err_pct({10.0: 408.0, 40.0: 1010.0}, tr) == pytest.approx(2.0)
    assert model.tot_err_pct({10.0: 402.0, 40.0: 970.0}, tr) == pytest.approx(3.0)


def test_tot_err_pct_bad_inputs():
    with pytest.raises(model.ModelError):
        model.tot_err_pct({10.0: 400.0}, {10.0: 400.0, 40.0: 1000.0})
    with pytest.raises(model.ModelError):
        model.tot_err_pct({10.0: 400.0}, {10.0: 0.0})


# THE COMPILED MODEL ON A KNOWN STEP

@pytest.fixture(scope="module")
def osdi(tmp_path_factory):
    out = tmp_path_factory.mktemp("osdi") / "knit_core.osdi"
    subprocess.run(["openvaf", str(ROOT / "model" / "knit_core.va"), "-o", str(out)],
                   check=True, capture_output=True, timeout=120)
    return out


def step_deck(osdi: Path, current: str, analysis: str, hold: str = "0", extra: str = "",
              lcomp: str = "0", lhold: str = "0", por: str = "0") -> str:
    return "\n".join([
        "model step",
        ".model km knit_core_model id=50n cf=125f eta=0.95 a=0.03 vrest=0.8 vtop=0.8 vin=0.4"
        f" vfloor=0.2 tau=10n {extra}",
        "N1 in in out vr idis vtop hold lcomp lhold por vbp vbpc vbn vbnc vdd 0 km",
        f"Ii 0 in {current}",
        f"Vh hold 0 {hold}",
        f"Vl lcomp 0 {lcomp}",
        f"Vlh lhold 0 {lhold}",
        f"Vp por 0 {por}",
        "Vd vdd 0 1.2",
        "Rb vr 0 1G", "Rb1 vbp 0 1G", "Rb2 vbpc 0 1G", "Rb3 vbn 0 1G", "Rb4 vbnc 0 1G",
        ".control",
        f"pre_osdi {osdi}",
        analysis,
        ".endc",
        ".end", ""])


def run_step(osdi: Path, folder: Path, current: str, analysis: str, hold: str = "0",
             extra: str = "", **pins: str) -> dict[str, float]:
    log = spice.run(step_deck(osdi, current, analysis, hold, extra, **pins), folder, "step", timeout=120)
    values = {}
    for line in log.splitlines():
        if "=" in line and line.split("=")[0].strip() in ("slope", "below", "above", "vdc", "vlow", "drop", "back"):
            values[line.split("=")[0].strip()] = float(line.split("=")[1].split()[0])
    return values


def test_model_ramp_follows_the_equation(osdi, tmp_path):
    # 150 nA in from 100 ns: Cf dV/dt = -eta i + ID k, k ~1 once OUT is 5 knees down
    v = run_step(osdi, tmp_path, "pwl(0 0 100n 0 101n 150n)",
                 "tran 1n 600n\nmeas tran v1 find v(out) at=300n\nmeas tran v2 find v(out) at=400n\n"
                 "let slope = (v2 - v1) / 100n\nprint slope")
    k = 1 - math.exp(-(0.8 - 0.58) / 0.03)
    assert v["slope"] == pytest.approx((-0.95 * 150e-9 + 50e-9 * k) / 125e-15, rel=0.01)


def test_model_rest_under_a_constant_current(osdi, tmp_path):
    # eta i = ID k(x): 0.95 x 26.3 nA = 25 nA gives k = 1/2, x = a ln 2
    v = run_step(osdi, tmp_path, "dc 26.315789n", "op\nlet vdc = v(out)\nprint vdc")
    assert 0.8 - v["vdc"] == pytest.approx(0.03 * math.log(2), rel=0.01)


def test_model_floor(osdi, tmp_path):
    v = run_step(osdi, tmp_path, "pwl(0 0 100n 0 101n 1u)",
                 "tran 1n 1u\nmeas tran vlow min v(out)\nprint vlow")
    assert v["vlow"] == pytest.approx(0.2, abs=0.02)


def test_model_ramp_held_is_id_over_cf(osdi, tmp_path):
    # HOLD high from 1 ns: 300 nA for 50 ns takes OUT ~74 mV under the rest, and it comes back
    # through the rest (near 295 ns) and past it at ID/Cf = 0.4 mV/ns, with no knee on either side
    v = run_step(osdi, tmp_path, "pwl(0 0 50n 0 51n 300n 100n 300n 101n 0)",
                 "tran 0.5n 500n\nmeas tran v1 find v(out) at=200n\nmeas tran v2 find v(out) at=260n\n"
                 "meas tran v3 find v(out) at=320n\nmeas tran v4 find v(out) at=380n\n"
                 "let below = (v2 - v1) / 60n\nlet above = (v4 - v3) / 60n\nprint below\nprint above",
                 hold="pwl(0 0 1n 0 1.1n 1.2)")
    assert v["below"] == pytest.approx(50e-9 / 125e-15, rel=5e-3)
    assert v["above"] == pytest.approx(50e-9 / 125e-15, rel=5e-3)


def test_model_passes_the_hold_charge_as_hold_opens(osdi, tmp_path):
    # no ID to speak of: OUT falls qhold/Cf = 12 mV when HOLD opens, and stays when it closes
    v = run_step(osdi, tmp_path, "dc 0",
                 "tran 0.5n 600n\nmeas tran v0 find v(out) at=90n\nmeas tran v1 find v(out) at=300n\n"
                 "meas tran v2 find v(out) at=550n\nlet drop = v0 - v1\nlet back = v2 - v1\n"
                 "print drop\nprint back",
                 hold="pwl(0 0 100n 0 100.1n 1.2 400n 1.2 400.1n 0)", extra="id=1e-15 qhold=1.5f")
    assert v["drop"] == pytest.approx(1.5e-15 / 125e-15, rel=0.01)
    assert v["back"] == pytest.approx(0.0, abs=1e-4)


# THE COMPILED MODEL WITH LEAKAGE

LEAK = "il=10n"     # against id=50n: ID/(ID - IL) = 1.25, OUT's rest a ln 1.25 = 6.69 mV down with LCOMP low


@pytest.mark.parametrize("pins, drop", [({}, 0.03 * math.log(1.25)), ({"lcomp": "1.2"}, 0.0),
                                        ({"lcomp": "1.2", "por": "1.2"}, 0.03 * math.log(1.25))])
def test_model_rest_with_leakage(osdi, tmp_path, pins, drop):
    # LCOMP low, or POR, leaves M1 ID - IL; LCOMP high sinks IL and OUT stays on its rest
    v = run_step(osdi, tmp_path, "dc 0", "op\nlet vdc = v(out)\nprint vdc", extra=LEAK, **pins)
    assert 0.8 - v["vdc"] == pytest.approx(drop, abs=3e-5)


def held_tot_ns(osdi: Path, folder: Path, q_fc: float, extra: str = "", **pins: str) -> float:
    """The time from a Q_FC charge's start at 100 ns, with HOLD rising there, until OUT is back
    5 mV under its rest: the held ToT, whose gain over charge is eta/(ID - IL + S)."""
    level = q_fc * 1e-15 / 60e-9
    current = f"pwl(0 0 100n 0 101n {level:.6g} 160n {level:.6g} 161n 0)"
    name = f"held_{q_fc:g}.dat"
    run_step(osdi, folder, current,
             f"tran 0.5n 1.3u 0 0.5n\nset wr_singlescale\nset wr_vecnames\nwrdata {name} v(out)",
             hold="pwl(0 0 100n 0 100.1n 1.2)", extra=extra, **pins)
    cols = waves.read_wrdata(folder / name)
    t, out = cols[next(iter(cols))], cols["v(out)"]
    rest = out[0]
    fall = model.crossing(t, out, rest - 5e-3, 100e-9, rising=False)
    return (model.crossing(t, out, rest - 5e-3, fall, rising=True) - 100e-9) * 1e9


def held_gain(osdi: Path, folder: Path, extra: str = "", **pins: str) -> float:
    return (held_tot_ns(osdi, folder, 40.0, extra, **pins) - held_tot_ns(osdi, folder, 10.0, extra, **pins)) / 30.0


def test_model_tot_gain_with_leakage_in_lcomp_low(osdi, tmp_path):
    base = held_gain(osdi, tmp_path)
    assert base == pytest.approx(0.95e-15 / 50e-9 * 1e9, rel=5e-3)
    assert held_gain(osdi, tmp_path, LEAK) / base == pytest.approx(1.25, rel=5e-3)


def test_model_tot_gain_with_leakage_in_lcomp_high(osdi, tmp_path):
    # the sink, set at rest and held by LHOLD from just before the charge, leaves the ToT as it is
    held = {"lcomp": "1.2", "lhold": "pwl(0 0 99n 0 99.1n 1.2)"}
    base = held_tot_ns(osdi, tmp_path, 40.0, **held)
    assert held_tot_ns(osdi, tmp_path, 40.0, LEAK, **held) == pytest.approx(base, rel=1e-4)
    assert held_gain(osdi, tmp_path, LEAK, **held) == pytest.approx(0.95e-15 / 50e-9 * 1e9, rel=5e-3)


def test_model_sink_runs_away_without_lhold(osdi, tmp_path):
    # unheld, the loop takes OUT's excursion as leakage and adds ~ID/tl to the sink, the ToT shrinks
    base = held_tot_ns(osdi, tmp_path, 40.0, LEAK, lcomp="1.2", lhold="pwl(0 0 99n 0 99.1n 1.2)")
    assert held_tot_ns(osdi, tmp_path, 40.0, LEAK, lcomp="1.2") < 0.95 * base
