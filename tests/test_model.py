import math
import subprocess
from pathlib import Path

import pytest

from knit import model, spice

ROOT = Path(__file__).resolve().parents[1]


def pulse(eta=1.0, q=25e-15, idis=50e-9, cf=150e-15, a=0.03, dt=0.1e-9, stop=1.4e-6):
    """OUT of the paper model for a rectangular 60 ns charge at 20 ns, by Euler steps."""
    t, out, v = [], [], 0.8
    i_q = q / 60e-9
    for n in range(int(stop / dt)):
        now = n * dt
        i_in = i_q if 20e-9 <= now < 80e-9 else 0.0
        t.append(now)
        out.append(v)
        v += dt * (-eta * i_in + idis * model.knee(0.8 - v, a)) / cf
    return t, out


# KNEE

def test_knee_fit_known_answer():
    x = [0.002 * k for k in range(1, 76)]
    i = [52e-9 * (1 - math.exp(-v / 0.031)) for v in x]
    idis, a, rms = model.knee_fit(x, i)
    assert idis == pytest.approx(52e-9, rel=2e-3)
    assert a == pytest.approx(0.031, rel=3e-3)
    assert rms < 1e-11


def test_knee_fit_needs_points_below_the_rest():
    with pytest.raises(model.ModelError):
        model.knee_fit([0.01, 0.02], [1e-9, 2e-9])
    with pytest.raises(model.ModelError):
        model.knee_fit([-0.01, 0.02, 0.03], [1e-9, 2e-9, 3e-9])


def test_knee_is_the_model_law_with_its_tangent_above_the_rest():
    assert model.knee(0.03, 0.03) == pytest.approx(1 - math.exp(-1))
    assert model.knee(-0.003, 0.03) == pytest.approx(-0.1)
    assert model.knee(0.0, 0.03) == 0.0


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
    t, out = pulse(idis=50e-9, cf=150e-15, a=0.03)
    assert model.ramp_slope(t, out, 0.8, 0.03) == pytest.approx(50e-9 / 150e-15, rel=5e-3)


def test_ramp_slope_needs_a_pulse():
    with pytest.raises(model.ModelError):
        model.ramp_slope([0, 1, 2], [0.8, 0.8, 0.8], 0.8, 0.03)


# CHARGE GAIN

@pytest.mark.parametrize("eta", [0.9, 1.0])
def test_charge_gain_known_answer(eta):
    t, out = pulse(eta=eta)
    assert model.charge_gain(t, out, 0.8, 50e-9, 0.03, 25e-15) == pytest.approx(eta, rel=3e-3)


def test_charge_gain_needs_the_pulse_over():
    t, out = pulse(stop=0.5e-6)
    with pytest.raises(model.ModelError):
        model.charge_gain(t, out, 0.8, 50e-9, 0.03, 25e-15)
    with pytest.raises(model.ModelError):
        model.charge_gain(t, out, 0.8, 50e-9, 0.03, 0.0)


# PULSE FIT

def test_pulse_fit_known_answer():
    p = model.Params(id=50e-9, cf=150e-15, eta=1.0, a=0.03, tau=45e-9, vrest=0.8, vtop=0.8, vin=0.3,
                     vfloor=0.2)
    t = [k * 2e-9 for k in range(600)]
    out = model.pulse_response(p, t, 25e-15, 20e-9)
    start = model.replace(p, cf=140e-15, tau=20e-9)
    cf, tau, rms = model.pulse_fit(start, t, out, 25e-15, 20e-9)
    assert cf == pytest.approx(150e-15, rel=5e-3)
    assert tau == pytest.approx(45e-9, rel=2e-2)
    assert rms < 1e-4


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


def step_deck(osdi: Path, current: str, analysis: str) -> str:
    return "\n".join([
        "model step",
        ".model km knit_core_model id=50n cf=125f eta=0.95 a=0.03 vrest=0.8 vtop=0.8 vin=0.4"
        " vfloor=0.2 tau=10n",
        "N1 in in out vr idis vtop vbp vbpc vbn vbnc vdd 0 km",
        f"Ii 0 in {current}",
        "Rb vr 0 1G", "Rb1 vbp 0 1G", "Rb2 vbpc 0 1G", "Rb3 vbn 0 1G", "Rb4 vbnc 0 1G", "Rb5 vdd 0 1G",
        ".control",
        f"pre_osdi {osdi}",
        analysis,
        ".endc",
        ".end", ""])


def run_step(osdi: Path, folder: Path, current: str, analysis: str) -> dict[str, float]:
    log = spice.run(step_deck(osdi, current, analysis), folder, "step", timeout=120)
    values = {}
    for line in log.splitlines():
        if "=" in line and line.split("=")[0].strip() in ("slope", "vdc", "vlow"):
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
