import cmath
import math

import pytest

from knit import loop


def probe_data(a_gain, rl, ro):
    """Tian's two runs on a loop of a voltage amplifier (gain -A, output resistance Ro) into a
    load resistor RL, whose true loop gain is A RL / (RL + Ro)."""
    i = 1 / (rl * (1 + a_gain) + ro)          # run 1: Vz = 1 in series
    vy1 = i * rl
    vx1 = vy1 - 1
    v = 1 / ((1 + a_gain) / ro + 1 / rl)       # run 2: 1 A into the joint
    il2 = v / rl
    return vx1, vy1, il2


@pytest.mark.parametrize("a_gain,rl,ro", [(100, 1e3, 1e3), (100, 1e6, 1e3), (100, 1e3, 1e6), (5, 2e3, 7e3)])
def test_tian_known_answer(a_gain, rl, ro):
    t = loop.tian(*probe_data(a_gain, rl, ro))
    assert t.real == pytest.approx(a_gain * rl / (rl + ro))
    assert t.imag == pytest.approx(0, abs=1e-9)


def test_tian_zero_load_signal_fails():
    with pytest.raises(ValueError):
        loop.tian(0.5, 0.0, 0.1)


def two_pole(f, a0, f1, f2):
    return a0 / ((1 + 1j * f / f1) * (1 + 1j * f / f2))


def test_phase_margin_two_poles_known_answer():
    a0, f1, f2 = 1e4, 1e3, 2e7
    freqs = [10 ** (2 + k / 200) for k in range(1600)]
    pm, fc = loop.phase_margin(freqs, [two_pole(f, a0, f1, f2) for f in freqs])
    # closed form: |T(fc)| = 1, PM = 180 - atan(fc/f1) - atan(fc/f2)
    lo, hi = 1e3, 1e9
    for _ in range(200):
        mid = math.sqrt(lo * hi)
        if abs(two_pole(mid, a0, f1, f2)) > 1:
            lo = mid
        else:
            hi = mid
    want = 180 - math.degrees(math.atan(lo / f1) + math.atan(lo / f2))
    assert fc == pytest.approx(lo, rel=2e-3)
    assert pm == pytest.approx(want, abs=0.2)
    assert 40 < pm < 70


def test_phase_margin_positive_feedback_sign_is_seen():
    freqs = [10 ** (2 + k / 100) for k in range(600)]
    pm, _ = loop.phase_margin(freqs, [two_pole(f, 1e3, 1e3, 1e9) for f in freqs])
    assert pm == pytest.approx(90, abs=1)
    with pytest.raises(ValueError):
        loop.phase_margin(freqs, [-two_pole(f, 1e3, 1e3, 1e9) for f in freqs])


def test_phase_margin_without_crossing_fails():
    freqs = [1e3, 1e4, 1e5]
    with pytest.raises(ValueError):
        loop.phase_margin(freqs, [10, 5, 2])
    with pytest.raises(ValueError):
        loop.phase_margin(freqs, [0.5, 0.2, 0.1])
