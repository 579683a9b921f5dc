import math
import statistics

import pytest

from knit import jitter


# NOISE SIZING

def test_sinc4_shape():
    assert jitter.sinc4(0.0, 1e-9) == 1.0
    assert jitter.sinc4(1e9, 1e-9) == pytest.approx(0.0, abs=1e-12)
    assert jitter.sinc4(0.5e9, 1e-9) == pytest.approx((2 / math.pi) ** 4)


def test_point_sigma_flat_band_known_answer():
    # |H|^2 = 4 up to 1 MHz, far under 1/STEP: total^2 = 4 x 2 s^2 STEP x 1 MHz
    freq = [k * 1e3 for k in range(1001)]
    s = jitter.point_sigma(1e-3, freq, [4.0] * len(freq), 1e-9)
    assert s == pytest.approx(1e-3 / math.sqrt(4 * 2 * 1e-9 * 1e6), rel=1e-3)


def test_point_sigma_matches_the_pwl_in_time():
    # over the whole band a PWL of points of rms s has a mean square of 2/3 s^2 between its points
    freq = [k * 1e6 for k in range(20001)]
    s = jitter.point_sigma(1.0, freq, [1.0] * len(freq), 1e-9)
    assert s == pytest.approx(math.sqrt(3 / 2), rel=2e-3)
    points = jitter.noise_points(s, 7, stop=200e-6, step=1e-9)
    halves = [0.5 * (a + b) for a, b in zip(points, points[1:])]
    # the mean square over the line between two points: (a^2 + ab + b^2)/3
    ms = statistics.fmean([(a * a + a * b + b * b) / 3 for a, b in zip(points, points[1:])])
    assert ms == pytest.approx(1.0, rel=0.03)
    assert statistics.fmean([h * h for h in halves]) == pytest.approx(0.5 * s * s, rel=0.03)


@pytest.mark.parametrize("total, freq, gain2", [(0.0, [1.0, 2.0], [1.0, 1.0]), (float("nan"), [1.0, 2.0], [1.0, 1.0]),
                                                (1e-3, [1.0], [1.0]), (1e-3, [2.0, 1.0], [1.0, 1.0]),
                                                (1e-3, [1.0, 2.0], [1.0]), (1e-3, [1.0, 2.0], [0.0, 0.0])])
def test_point_sigma_bad_inputs(total, freq, gain2):
    with pytest.raises(jitter.JitterError):
        jitter.point_sigma(total, freq, gain2)


def test_noise_points_are_seeded():
    a = jitter.noise_points(1e-4, 3, stop=10e-9)
    assert len(a) == 11
    assert a[0] == 0.0 and all(v != 0.0 for v in a[1:])
    assert a == jitter.noise_points(1e-4, 3, stop=10e-9)
    assert a != jitter.noise_points(1e-4, 4, stop=10e-9)
    many = jitter.noise_points(2e-4, 5, stop=40e-6)
    assert statistics.pstdev(many) == pytest.approx(2e-4, rel=0.03)
    assert abs(statistics.fmean(many)) < 1e-5


def test_pwl_text():
    text = jitter.pwl([0.0, 1e-4, -2e-4], 1e-9)
    assert text.startswith("pwl(0 ") and text.endswith(")")
    assert "1e-09 1.000000e-04" in text and "2e-09 -2.000000e-04" in text
    assert jitter.pwl([0.0] * 17).count("\n+ ") == 2


def test_read_transfer(tmp_path):
    path = tmp_path / "t.dat"
    path.write_text(" frequency onoise_spectrum inoise_spectrum\n 1e3 2e-6 1e-6\n 1e6 3e-6 1e-6\n 1e9 1e-9 1e-6\n")
    f, g2 = jitter.read_transfer(path)
    assert f == [1e3, 1e6, 1e9]
    assert g2 == pytest.approx([4.0, 9.0, 1e-6])
    path.write_text(" frequency onoise_spectrum\n 1e3 2e-6\n 1e6 3e-6\n 1e9 1e-9\n")
    with pytest.raises(ValueError):
        jitter.read_transfer(path)
    path.write_text(" frequency onoise_spectrum inoise_spectrum\n 1e3 2e-6 0\n 1e6 3e-6 1e-6\n 1e9 1e-9 1e-6\n")
    with pytest.raises(jitter.JitterError):
        jitter.read_transfer(path)


# STATISTICS

def test_spread_known_answer():
    mean, sd, err = jitter.spread([1.0, 2.0, 3.0, 4.0])
    assert mean == 2.5
    assert sd == pytest.approx(math.sqrt(5 / 3))
    assert err == pytest.approx(math.sqrt(5 / 3) / math.sqrt(6))
    assert jitter.spread([4.0, 3.0, 2.0, 1.0]) == (mean, sd, err)


@pytest.mark.parametrize("values", [[], [1.0], [1.0, float("nan")]])
def test_spread_bad_inputs(values):
    with pytest.raises(jitter.JitterError):
        jitter.spread(values)


# DECKS

def test_enc_deck_is_the_bench_with_the_blocks_in_front(tmp_path):
    text = jitter.enc_deck(tmp_path / "cells.spice")
    lines = text.splitlines()
    assert lines[0].startswith("KNIT enc bench")
    assert f".include {tmp_path / 'cells.spice'}" in lines
    assert "$ROOT" not in text and "/cells/knit_core.spice" not in text
    assert "noise v(out, xfe.vthr) VBPL" in text


def test_shot_deck_splits_the_joint(tmp_path):
    text = jitter.shot_deck(tmp_path / "c.spice", ["op"], "dc 0", 10.0)
    assert "VN ina in dc 0" in text
    assert "XFE in ina iref" in text
    assert "q=1e-14" in text
