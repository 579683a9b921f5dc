import pytest

from knit import post, threshold, tot


def test_largest_move_known_answer_both_signs():
    t = [0, 1, 2, 3, 4, 5]
    y = [0.0, 0.0, -2e-3, 1e-3, 0.5e-3, 0.0]
    assert tot.largest_move(t, y, 0.0, 1, 5) == pytest.approx(2e-3)
    assert tot.largest_move(t, [-v for v in y], 0.0, 1, 5) == pytest.approx(2e-3)
    # the window's ends are interpolated, points outside it are left out
    assert tot.largest_move(t, y, 0.0, 2.5, 5) == pytest.approx(1e-3)
    assert tot.largest_move(t, y, 0.0, 1.5, 1.9) == pytest.approx(1.8e-3)


def test_largest_move_window_outside_record_fails():
    with pytest.raises(ValueError):
        tot.largest_move([0, 1, 2], [0, 0, 0], 0.0, 1, 3)
    with pytest.raises(ValueError):
        tot.largest_move([0, 1, 2], [0, 0, 0], 0.0, 1.5, 1.0)


def test_jitter_known_answer():
    # 1 mV rms over 0.1 mV/ns is 10 ns; at 12.5 ns/fC that is 0.8 fC, ~4993 e-
    ns, e = tot.jitter(1e-3, 0.1e-3 / 1e-9, 12.5e-9 / 1e-15)
    assert ns == pytest.approx(10.0)
    assert e == pytest.approx(0.8e-15 / tot.E_CHARGE)


@pytest.mark.parametrize("noise, slope, gain", [(0, 1e5, 1e7), (1e-3, -1e5, 1e7), (1e-3, 1e5, 0),
                                                (float("nan"), 1e5, 1e7)])
def test_jitter_bad_input_fails(noise, slope, gain):
    with pytest.raises(ValueError):
        tot.jitter(noise, slope, gain)


def test_rest_offset_is_a_distance():
    assert threshold.rest_offset_mv(0.8003, 0.8) == pytest.approx(0.3)
    assert threshold.rest_offset_mv(0.8, 0.8003) == pytest.approx(0.3)


def record(path, vdd=1.2, kick=-0.6e-3):
    """A 50 fC shot: HIT high from 220 to 1220 ns, VTHR kicked by KICK at 300 ns."""
    ts = [0, 200e-9, 219e-9, 220e-9, 300e-9, 400e-9, 1220e-9, 1221e-9, 1300e-9, 1400e-9, 2.4e-6]
    hit = [0, 0, 0, vdd, vdd, vdd, vdd, 0, 0, 0, 0]
    out = [0.8, 0.8, 0.79, 0.78, 0.5, 0.6, 0.79, 0.795, 0.799, 0.8, 0.8]
    vthr = [0.79, 0.79, 0.79, 0.79, 0.79 + kick, 0.79, 0.79, 0.79, 0.7903, 0.79, 0.79]
    lines = [" time v(hit) v(out) v(xfe.vthr)"]
    lines += [f" {a:.9e} {b:.6e} {c:.6e} {d:.6e}" for a, b, c, d in zip(ts, hit, out, vthr)]
    path.write_text("\n".join(lines) + "\n")
    (path.parent / "manifest.txt").write_text(f"vdd {vdd}\nshot baseline 50 200e-9 {path.name}\n")


def test_baseline_vthr_move(tmp_path):
    record(tmp_path / "b.dat")
    figs = post.post_baseline(post.read_manifest(tmp_path))
    assert figs["vthr_move_mv"] == pytest.approx(0.6)


def test_baseline_without_vthr_fails(tmp_path):
    (tmp_path / "b.dat").write_text(" time v(hit) v(out)\n 0 0 0.8\n 1e-6 0 0.8\n 2.4e-6 0 0.8\n")
    (tmp_path / "manifest.txt").write_text("vdd 1.2\nshot baseline 50 200e-9 b.dat\n")
    with pytest.raises(Exception):
        post.post_baseline(post.read_manifest(tmp_path))


def enc_shot(path, width, vdd=1.2, t0=100e-9, slope=0.2e-3 / 1e-9):
    """HIT from t0 + 10 ns for WIDTH; OUT ramps up at SLOPE through HIT's fall."""
    fall = t0 + 10e-9 + width
    ts = [0, t0, t0 + 9e-9, t0 + 10e-9, t0 + 60e-9, fall - 20e-9, fall, fall + 1e-9, fall + 20e-9, 3e-6]
    hit = [0, 0, 0, vdd, vdd, vdd, vdd, 0, 0, 0]
    out = [0.8, 0.8, 0.79, 0.78, 0.75, 0.8 - 24e-3, 0.8 - 20e-3, 0.8 - 19.8e-3, 0.8 - 16e-3, 0.8]
    # slope between fall - 20 ns and fall + 20 ns is 0.2 mV/ns; on the ramp 0.3 of the width earlier
    lines = [" time v(hit) v(out)"] + [f" {a:.9e} {b:.6e} {c:.9e}" for a, b, c in zip(ts, hit, out)]
    path.write_text("\n".join(lines) + "\n")


def test_enc_jitter_known_answer(tmp_path):
    (tmp_path / "n.txt").write_text("onoise_total = 1.0e-3\nonoise_total_xm1 = 0.5e-3\n")
    (tmp_path / "j.txt").write_text("onoise_total = 2.0e-3\n")
    enc_shot(tmp_path / "s10.dat", 200e-9)
    enc_shot(tmp_path / "s40.dat", 800e-9)
    (tmp_path / "manifest.txt").write_text("vdd 1.2\nnoise n.txt\njnoise j.txt\n"
                                           "shot enc 10 100e-9 s10.dat\nshot enc 40 100e-9 s40.dat\n")
    figs = post.post_enc(post.read_manifest(tmp_path))
    # 2 mV over 0.2 mV/ns = 10 ns; ToT gain 600 ns / 30 fC = 20 ns/fC: 0.5 fC
    assert figs["jitter_ns"] == pytest.approx(10.0, rel=1e-3)
    assert figs["jitter_e"] == pytest.approx(0.5e-15 / tot.E_CHARGE, rel=1e-3)


def test_enc_without_jitter_noise_or_second_charge_fails(tmp_path):
    (tmp_path / "n.txt").write_text("onoise_total = 1.0e-3\n")
    enc_shot(tmp_path / "s10.dat", 200e-9)
    enc_shot(tmp_path / "s40.dat", 800e-9)
    (tmp_path / "manifest.txt").write_text("vdd 1.2\nnoise n.txt\n"
                                           "shot enc 10 100e-9 s10.dat\nshot enc 40 100e-9 s40.dat\n")
    with pytest.raises(post.PostError):
        post.post_enc(post.read_manifest(tmp_path))
    (tmp_path / "j.txt").write_text("onoise_total = 2.0e-3\n")
    (tmp_path / "manifest.txt").write_text("vdd 1.2\nnoise n.txt\njnoise j.txt\nshot enc 10 100e-9 s10.dat\n")
    with pytest.raises(post.PostError):
        post.post_enc(post.read_manifest(tmp_path))
