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


# DISCHARGE SOURCE

FREQ = [1e3 * 10 ** (k / 20) for k in range(121)]


def test_discharge_source_flat_density_is_white_alone():
    white, tones = jitter.discharge_source(FREQ, [1.6e-26] * len(FREQ))
    assert tones == []
    assert white == pytest.approx(math.sqrt(1.6e-26 / 2e-9), rel=1e-12)


def test_discharge_source_excess_becomes_a_tone():
    freq = [1e3, 1e4, 1e5, 1e6, 1e7]
    density = [1e-26, 4e-26, 1e-26, 2e-26, 1e-26]
    white, tones = jitter.discharge_source(freq, density)
    assert white == pytest.approx(math.sqrt(1e-26 / 2e-9))
    # bands from the geometric means of the neighbours
    assert [f for f, _ in tones] == [1e4, 1e6]
    assert [a for _, a in tones] == pytest.approx([math.sqrt(2 * 3e-26 * (math.sqrt(1e9) - math.sqrt(1e7))),
                                                   math.sqrt(2 * 1e-26 * (math.sqrt(1e13) - math.sqrt(1e11)))])
    # past TONE_TOP a rise is left to the white points
    assert len(jitter.discharge_source(freq, density, top=1e5)[1]) == 1


@pytest.mark.parametrize("freq, density", [([1e3], [1e-26]), ([1e3, 1e2], [1e-26, 1e-26]),
                                           ([1e3, 1e4], [1e-26, 0.0]), ([1e9, 2e9], [1e-26, 1e-26])])
def test_discharge_source_bad_inputs(freq, density):
    with pytest.raises(jitter.JitterError):
        jitter.discharge_source(freq, density)


def test_discharge_points_seeded_white():
    a = jitter.discharge_points(1e-9, [], 3, stop=20e-6)
    assert a[0] == 0.0 and len(a) == 20001
    assert a == jitter.discharge_points(1e-9, [], 3, stop=20e-6)
    assert a != jitter.discharge_points(1e-9, [], 4, stop=20e-6)
    assert statistics.pstdev(a[1:]) == pytest.approx(1e-9, rel=0.03)


def test_discharge_points_tone_amplitude_and_phase():
    points = jitter.discharge_points(0.0, [(250e6, 1e-9)], 5, stop=100e-9)
    # a line through samples 1 ns apart loses sinc^2(0.25) of a 250 MHz tone, which is put back;
    # four samples a period have the rms of the tone whatever its phase
    rms = math.sqrt(statistics.fmean([v * v for v in points[1:]]))
    assert rms == pytest.approx(1e-9 / (2 * math.sqrt(2) / math.pi) ** 2 / math.sqrt(2), rel=1e-9)
    assert points != jitter.discharge_points(0.0, [(250e6, 1e-9)], 6, stop=100e-9)


def test_source_charge_white_is_the_shot_floor():
    # white points of 2qI density over T = Q/I: sqrt(Q/q) electrons, 10 fC at 50 nA
    white = math.sqrt(2 * 1.602176634e-19 * 50e-9 / 2e-9)
    assert jitter.source_charge_e(white, [], 200e-9) == pytest.approx(249.83, rel=1e-2)


def test_source_charge_slow_tone_is_its_amplitude_over_the_window():
    # a 1 kHz tone of amplitude a over 100 ns is a constant of rms a/sqrt(2)
    e = jitter.source_charge_e(1e-15, [(1e3, 1e-9)], 100e-9)
    assert e == pytest.approx(1e-9 / math.sqrt(2) * 100e-9 / 1.602176634e-19, rel=1e-3)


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
    assert "xfe.xcore.x2_vgm" in text
    schematic = jitter.enc_deck(tmp_path / "cells.spice", extracted=False)
    assert "xfe.xcore.x2_vgm" not in schematic and "noise v(xfe.xcore.x2.vgm) VBPL" in schematic


def test_shot_deck_splits_the_joint(tmp_path):
    text = jitter.shot_deck(tmp_path / "c.spice", ["op"], "dc 0", 10.0)
    assert "VN ina in dc 0" in text
    assert "XFE in ina iref" in text
    assert "q=1e-14" in text
    assert "IDN" not in text
    assert "IDN in 0 pwl(0 0" in jitter.shot_deck(tmp_path / "c.spice", ["op"], "dc 0", 10.0, "pwl(0 0 1e-9 1e-9)")
