import pytest

from knit import sweep


def test_counter_code_counts_edges_inside_the_pulse():
    assert sweep.counter_code(12e-9, 47e-9) == 3          # edges at 20, 30, 40 ns
    assert sweep.counter_code(20e-9, 40e-9) == 2          # an edge at the rise is missed, at the fall taken
    assert sweep.counter_code(1e-9, 5e-6) == 255


def test_counter_code_needs_a_forward_pulse():
    with pytest.raises(ValueError):
        sweep.counter_code(47e-9, 12e-9)


def test_shot_single_and_double_pulses():
    t = [k * 1e-9 for k in range(10)]
    one = [0, 0, 1.2, 1.2, 0, 0, 0, 0, 0, 0]
    two = [0, 1.2, 0, 0, 1.2, 1.2, 0, 0, 0, 0]
    n, rise, fall = sweep.shot(t, one, 1.2)
    assert n == 1 and 1e-9 < rise < 2e-9 and 3e-9 < fall < 4e-9
    assert sweep.shot(t, two, 1.2) == (2, None, None)
    assert sweep.shot(t, [0.0] * 10, 1.2) == (0, None, None)


def rows(points):
    return [{"charge_fc": q, "pulses": 1 if v else 0, "tot_ns": v, "code": c} for q, v, c in points]


def test_summary_inl_and_ends():
    pts = [(q, 20.0 * q + 170.0, min(255, int(2 * q + 17))) for q in (2.0, 6.0, 10.0, 40.0, 50.0)]
    pts[0] = (2.0, None, None)
    s = sweep.summary(rows(pts))
    assert s["inl_6_50_pct"] == pytest.approx(0.0, abs=1e-9)
    assert s["first_fire_fc"] == 6.0
    assert s["saturation_fc"] == "none"
    assert s["misses"] == "none"          # 2 fC is below the range that must fire


def test_summary_reports_missing_points_and_misses():
    pts = [(q, 20.0 * q + 170.0, 0) for q in (6.0, 10.0, 40.0, 50.0)]
    pts[2] = (40.0, None, None)
    s = sweep.summary(rows(pts))
    assert s["inl_6_50_pct"] == "missing points"
    assert s["misses"] == "40"
