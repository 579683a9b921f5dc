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


def test_unity_crossings_two_poles_agree_with_phase_margin():
    freqs = [10 ** (2 + k / 200) for k in range(1600)]
    t = [two_pole(f, 1e4, 1e3, 2e7) for f in freqs]
    pm, fc = loop.phase_margin(freqs, t)
    assert loop.unity_crossings(freqs, t) == [pytest.approx((pm, fc), rel=1e-9)]


def three_crossings(phases):
    """A loop gain piecewise linear in dB and degrees over log f, crossing 0 dB at 100 Hz
    (falling), 1 kHz (rising) and 10 kHz (falling) with the phases PHASES there."""
    p1, p2, p3 = phases
    db_knots = [(0, 40), (2.5, -10), (3.5, 10), (8, -80)]
    ph_knots = [(0, 0), (1.5, p1 + 10), (2.5, p1 - 10), (3.5, 2 * p2 - p1 + 10), (4.5, 2 * p3 - 2 * p2 + p1 - 10), (8, -200)]

    def lin(knots, x):
        for (xa, ya), (xb, yb) in zip(knots, knots[1:]):
            if xa <= x <= xb:
                return ya + (yb - ya) * (x - xa) / (xb - xa)
        raise AssertionError(x)

    lfs = [0.01 + k / 20 for k in range(159)]
    t = [10 ** (lin(db_knots, lf) / 20) * cmath.exp(1j * math.radians(lin(ph_knots, lf))) for lf in lfs]
    return [10 ** lf for lf in lfs], t


@pytest.mark.parametrize("phases,margins", [((-100, -150, -120), (80, 30, 60)),
                                            ((-150, -120, -100), (30, 60, 80)),
                                            ((-100, -120, -150), (80, 60, 30))])
def test_unity_crossings_every_crossing_in_order(phases, margins):
    freqs, t = three_crossings(phases)
    got = loop.unity_crossings(freqs, t)
    assert [f for _, f in got] == pytest.approx([100, 1e3, 1e4], rel=1e-6)
    assert [pm for pm, _ in got] == pytest.approx(list(margins), abs=1e-6)
    assert min(got)[0] == pytest.approx(30, abs=1e-6)


def test_unity_crossings_margin_is_negative_past_minus_180():
    freqs = [10 ** (k / 20) for k in range(161)]
    t = [100 / (1 + 1j * f / 10) ** 3 for f in freqs]
    (pm, fc), = loop.unity_crossings(freqs, t)
    assert pm < 0
    assert fc == pytest.approx(10 * math.sqrt(100 ** (2 / 3) - 1), rel=2e-3)


def test_unity_crossings_bad_input_fails():
    freqs = [10 ** (k / 10) for k in range(50)]
    good = [two_pole(f, 1e3, 10, 1e4) for f in freqs]
    with pytest.raises(ValueError):
        loop.unity_crossings(freqs[:-1], good)
    with pytest.raises(ValueError):
        loop.unity_crossings(freqs, good[:10] + [complex("nan")] + good[11:])
    with pytest.raises(ValueError):
        loop.unity_crossings(list(reversed(freqs)), good)
    with pytest.raises(ValueError):
        loop.unity_crossings(freqs, [-t for t in good])
    with pytest.raises(ValueError):
        loop.unity_crossings(freqs[:20], good[:20])          # still above 1 at the top
    with pytest.raises(ValueError):
        loop.unity_crossings(freqs, [t * 1e-4 for t in good])  # below 1 from the start


def first_order(tau, move=20e-9, y0=800e-9, t_step=2e-6, t_end=12e-6, n=6000):
    t = [k * (t_end / n) for k in range(n + 1)]
    y = [y0 if ti <= t_step else y0 + move * (1 - math.exp(-(ti - t_step) / tau)) for ti in t]
    return t, y


def second_order(zeta, fn, move=20e-9, y0=800e-9, t_step=2e-6, t_end=12e-6, n=20000):
    wn = 2 * math.pi * fn
    wd = wn * math.sqrt(1 - zeta ** 2)
    phi = math.acos(zeta)
    t = [k * (t_end / n) for k in range(n + 1)]
    y = []
    for ti in t:
        s = max(0.0, ti - t_step)
        y.append(y0 + move * (1 - math.exp(-zeta * wn * s) * math.sin(wd * s + phi) / math.sqrt(1 - zeta ** 2)))
    return t, y


@pytest.mark.parametrize("move", [20e-9, -20e-9])
def test_step_first_order_known_answer(move):
    tau = 0.5e-6
    t, y = first_order(tau, move)
    r = loop.step_response(t, y, 2e-6, 12e-6)
    assert r["move"] == pytest.approx(move, rel=1e-3)
    assert r["overshoot_pct"] == pytest.approx(0, abs=1e-3)
    assert r["fallback_pct"] == 0
    assert r["swings"] == 0
    assert r["settle_s"] == pytest.approx(tau * math.log(100), rel=5e-3)


@pytest.mark.parametrize("move", [20e-9, -20e-9])
def test_step_second_order_known_answer(move):
    zeta = 0.3
    t, y = second_order(zeta, 1e6, move)
    r = loop.step_response(t, y, 2e-6, 12e-6)
    os_ratio = math.exp(-math.pi * zeta / math.sqrt(1 - zeta ** 2))
    assert r["overshoot_pct"] == pytest.approx(100 * os_ratio, rel=1e-3)
    assert r["fallback_pct"] == pytest.approx(100 * (os_ratio + os_ratio ** 2), rel=1e-3)
    # extremum k stands os_ratio**k off the final value; it counts while the next retrace,
    # os_ratio**k + os_ratio**(k + 1), exceeds the 1 % band: k = 1..4
    assert r["swings"] == 4
    assert r["move"] == pytest.approx(move, rel=1e-3)


def test_step_single_overshoot_and_preshoot_are_one_swing():
    t, y = second_order(0.7, 1e6)
    r = loop.step_response(t, y, 2e-6, 12e-6)
    assert r["swings"] == 1
    assert r["overshoot_pct"] == pytest.approx(100 * math.exp(-math.pi * 0.7 / math.sqrt(1 - 0.49)), rel=1e-2)
    # 3 nA the wrong way for 100 ns, then a plain rise
    t, y = first_order(0.3e-6, t_step=2.1e-6)
    y = [v - 3e-9 * math.sin(math.pi * (ti - 2e-6) / 100e-9) if 2e-6 < ti < 2.1e-6 else v for ti, v in zip(t, y)]
    r = loop.step_response(t, y, 2e-6, 12e-6)
    assert r["swings"] == 1 and r["overshoot_pct"] == pytest.approx(0, abs=1e-3)
    assert r["fallback_pct"] == pytest.approx(15, rel=1e-3)


def test_step_ring_short_of_the_final_value_falls_back():
    # 80 % of the move rings at zeta 0.5 and settles, then a tail from 3 us after the edge
    # carries the last 20 %: the ring never passes the final value, yet falls back by
    # 80 % of its overshoot plus its undershoot
    zeta = 0.5
    t, fast = second_order(zeta, 2e6, move=16e-9)
    y = [v + (4e-9 * (1 - math.exp(-(ti - 5e-6) / 0.5e-6)) if ti > 5e-6 else 0.0) for ti, v in zip(t, fast)]
    r = loop.step_response(t, y, 2e-6, 12e-6)
    os_ratio = math.exp(-math.pi * zeta / math.sqrt(1 - zeta ** 2))
    assert r["overshoot_pct"] == pytest.approx(0, abs=1e-3)
    assert r["fallback_pct"] == pytest.approx(80 * (os_ratio + os_ratio ** 2), rel=1e-3)


def test_step_bad_record_fails():
    t, y = first_order(0.5e-6)
    with pytest.raises(ValueError):
        loop.step_response(t, y[:-1], 2e-6, 12e-6)
    with pytest.raises(ValueError):
        loop.step_response(t, y[:100] + [float("nan")] + y[101:], 2e-6, 12e-6)
    with pytest.raises(ValueError):
        loop.step_response(t, y, 2e-6, 13e-6)
    with pytest.raises(ValueError):
        loop.step_response(t, [1e-6] * len(t), 2e-6, 12e-6)
    slow_t, slow_y = first_order(5e-6)
    with pytest.raises(ValueError):
        loop.step_response(slow_t, slow_y, 2e-6, 12e-6)
