import pytest

from knit import tot


def test_line_fit_known():
    a, b = tot.line_fit([0, 1, 2], [1, 3, 5])
    assert (a, b) == (pytest.approx(1.0), pytest.approx(2.0))


def test_inl_known_answer():
    # x = 0, 1, 2 and y = 1, 2, 1: the fit is y = 4/3, residuals -1/3, 2/3, -1/3; the ToT at
    # the largest charge is 1, so the INL is 66.7 %
    assert tot.inl_pct([0, 1, 2], [1, 2, 1]) == pytest.approx(200 / 3)


def test_inl_uses_the_top_charge_not_the_first():
    # same residuals, ToT at the top charge 2 (not 1 as at the first): 33.3 %
    q = [0.0, 1.0, 2.0]
    y = [1.0, 2.0 + 0.5, 2.0]   # fit: ...; computed below independently
    a, b = tot.line_fit(q, y)
    worst = max(abs(yi - (a + b * qi)) for qi, yi in zip(q, y))
    assert tot.inl_pct(q, y) == pytest.approx(100 * worst / 2.0)
    assert tot.inl_pct(list(reversed(q)), list(reversed(y))) == pytest.approx(100 * worst / 2.0)


def test_inl_of_a_straight_line_is_zero_and_scale_free():
    q = [6 + k * 44 / 7 for k in range(8)]
    assert tot.inl_pct(q, [20 * x + 5 for x in q]) == pytest.approx(0, abs=1e-9)
    y = [x + (0.3 if k == 3 else 0) for k, x in enumerate(q)]
    assert tot.inl_pct(q, y) == pytest.approx(tot.inl_pct(q, [2 * v for v in y]))


def test_inl_missing_value_fails():
    with pytest.raises(ValueError):
        tot.inl_pct([1, 2, 3], [1, None, 3])
    with pytest.raises(ValueError):
        tot.inl_pct([1], [1])


def shots(peaks=None, tots=None, pulses=None):
    qs = [4, 5, 6, 8, 10, 13, 15, 16, 20, 25, 32, 40, 50]
    peaks = peaks or {q: 8.0 * q for q in qs}
    tots = tots or {q: 20.0 * q for q in qs}
    pulses = pulses or {}
    return [tot.Shot(q, pulses.get(q, 1), tots[q] if pulses.get(q, 1) == 1 else None, peaks[q]) for q in qs]


def test_fire_clean():
    f = tot.fire_figures(shots())
    assert f == {"missed": 0, "nonmonotonic": 0, "top_slope_ratio": pytest.approx(1.0)}


def test_fire_counts_missed_and_steps():
    s = shots(pulses={4: 0, 20: 2})
    f = tot.fire_figures(s)
    assert f["missed"] == 2
    assert f["nonmonotonic"] == 3   # 4-5, 16-20 and 20-25


def test_fire_saturated_top():
    qs = [4, 5, 6, 8, 10, 13, 15, 16, 20, 25, 32, 40, 50]
    peaks = {q: 8.0 * q for q in qs}
    peaks[50] = peaks[40] + 8.0 * 10 * 0.5     # half the slope at the top
    assert tot.fire_figures(shots(peaks=peaks))["top_slope_ratio"] == pytest.approx(0.5)


def test_fire_nonmonotonic_equal_tot():
    qs = [4, 5, 6, 8, 10, 13, 15, 16, 20, 25, 32, 40, 50]
    tots = {q: 20.0 * q for q in qs}
    tots[16] = tots[15]
    assert tot.fire_figures(shots(tots=tots))["nonmonotonic"] == 1


def test_fire_needs_its_points():
    with pytest.raises(ValueError):
        tot.fire_figures([tot.Shot(10, 1, 100, 80)])


def test_code_error_worst_in_both_orders():
    a = (6.0, 1, 104e-9, 10)     # 0.4 LSB
    b = (25.0, 1, 507e-9, 50)    # 0.7 LSB
    c = (50.0, 1, 1000e-9, 100)  # 0
    assert tot.code_error_lsb([a, b, c], 10e-9) == pytest.approx(0.7)
    assert tot.code_error_lsb([c, b, a], 10e-9) == pytest.approx(0.7)
    b2 = (25.0, 1, 502e-9, 50)   # 0.2 LSB; now a is the worst
    assert tot.code_error_lsb([b2, a, c], 10e-9) == pytest.approx(0.4)


def test_code_error_misfire_and_falling_codes_give_255():
    a = (6.0, 1, 104e-9, 10)
    assert tot.code_error_lsb([a, (25.0, 2, None, 50)], 10e-9) == 255
    assert tot.code_error_lsb([a, (25.0, 1, 500e-9, None)], 10e-9) == 255
    assert tot.code_error_lsb([a, (25.0, 1, 90e-9, 9)], 10e-9) == 255


def test_enc_known_answer():
    # 1 mV rms over a gain of 8 mV/fC is 0.125 fC = 780.2 electrons
    assert tot.enc_electrons(1e-3, 80e-3, 10e-15) == pytest.approx(780.2, rel=1e-3)
    with pytest.raises(ValueError):
        tot.enc_electrons(float("nan"), 80e-3, 10e-15)
    with pytest.raises(ValueError):
        tot.enc_electrons(1e-3, -80e-3, 10e-15)


def test_residual_known_answer_and_sign():
    assert tot.residual_pct(0.8, 0.4, 0.796) == pytest.approx(1.0)
    assert tot.residual_pct(0.8, 0.4, 0.804) == pytest.approx(1.0)
    with pytest.raises(ValueError):
        tot.residual_pct(0.8, 0.8, 0.8)


def test_settle_time_known_and_unsettled():
    t = [0, 1, 2, 3, 4, 5]
    y = [0, 0.5, 0.9, 0.999, 1.0, 1.0]
    assert tot.settle_time(t, y, 1.0, 0.002, 1.0) == pytest.approx(2.0)
    with pytest.raises(ValueError):
        tot.settle_time(t, [0, 0, 0, 0, 0, 0.5], 1.0, 0.002, 0)
