import math

import pytest

import test_discharge
from knit import post, threshold, tot, waves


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


def enc_shot(path, q_fc, vdd=1.2, t0=100e-9, columns=("v(hit)", "v(out)", "v(xfe.xdisc.da)", "v(xfe.xdisc.db)")):
    """A shot on a 0.4 mV/ns ramp that ends in a knee: OUT leaves the ramp 4 mV under its rest
    and closes in with a 10 ns time constant. Stage 1 balances on the leading edge, 5 ns before
    the knee, and again after HIT falls, 20 ns into the knee. ToT is 200 ns + 20 ns/fC x (Q - 10 fC)."""
    rest, slope, tau = 0.8, 0.4e-3 / 1e-9, 10e-9
    rise = t0 + 10e-9
    fall = rise + 200e-9 + 20e-9 * (q_fc - 10)
    knee_at = fall - 20e-9
    low = rest - 4e-3 - slope * (knee_at - t0 - 60e-9)
    rows = []
    for n in range(int(2e-6 / 0.5e-9)):
        t = n * 0.5e-9
        if t < t0:
            out = rest
        elif t < t0 + 60e-9:
            out = rest + (low - rest) * (t - t0) / 60e-9
        elif t < knee_at:
            out = low + slope * (t - t0 - 60e-9)
        else:
            out = rest - 4e-3 * math.exp(-(t - knee_at) / tau)
        hit = vdd if rise <= t < fall else 0.0
        # da - db crosses zero 5 ns after t0, at knee_at - 5 ns, and at fall + 30 ns
        da = 0.5 + 1e-3 * (t - t0 - 5e-9) * (t - knee_at + 5e-9) * (t - fall - 30e-9) / 1e-21
        rows.append((t, hit, out, da, 0.5))
    names = ("v(hit)", "v(out)", "v(xfe.xdisc.da)", "v(xfe.xdisc.db)")
    keep = [names.index(c) + 1 for c in columns]
    lines = [" time " + " ".join(columns)]
    lines += [" ".join(f"{r[0]:.9e}" if k == 0 else f"{r[k]:.9e}" for k in [0] + keep) for r in rows]
    path.write_text("\n".join(lines) + "\n")


def enc_folder(tmp_path, **shot):
    (tmp_path / "n.txt").write_text("onoise_total = 1.0e-3\nonoise_total_xm1 = 0.5e-3\n")
    (tmp_path / "j.txt").write_text("onoise_total = 2.0e-3\n")
    enc_shot(tmp_path / "s10.dat", 10, **shot)
    enc_shot(tmp_path / "s40.dat", 40, **shot)
    (tmp_path / "manifest.txt").write_text("vdd 1.2\nnoise n.txt\njnoise j.txt\n" + test_discharge.discharge_files(tmp_path)
                                           + "shot enc 10 100e-9 s10.dat\nshot enc 40 100e-9 s40.dat\n")
    return post.read_manifest(tmp_path)


def test_enc_jitter_takes_the_slope_at_the_balance(tmp_path):
    figs = post.post_enc(enc_folder(tmp_path))
    # 2 mV over the ramp's 0.4 mV/ns at the balance is 5 ns; where HIT falls, 20 ns into the
    # knee, OUT rises at 0.4 e^-2 mV/ns and the old rule gave ~37 ns
    assert figs["jitter_vthr_ns"] == pytest.approx(5.0, rel=1e-2)
    assert figs["jitter_vthr_40_ns"] == pytest.approx(5.0, rel=1e-2)


def test_enc_jitter_adds_the_discharge_in_quadrature(tmp_path):
    figs = post.post_enc(enc_folder(tmp_path))
    # 1.5 x 2qID over ToT = Q/ID (200 and 800 ns at 50 nA): sqrt(1.5) of the floor sqrt(Q/q)
    for suffix, q_fc in (("", 10), ("_40", 40)):
        floor = math.sqrt(q_fc * 1e-15 / tot.E_CHARGE)
        held = math.sqrt(1.5) * floor
        assert figs[f"discharge_floor{suffix}_e"] == pytest.approx(floor, rel=1e-9)
        assert figs[f"discharge{suffix}_e"] == pytest.approx(held, rel=3e-3)
        # ToT gain 20 ns/fC: 5 ns of OUT - VTHR is 0.25 fC
        assert figs[f"jitter{suffix}_e"] == pytest.approx(math.hypot(0.25e-15 / tot.E_CHARGE, held), rel=1e-2)
        assert figs[f"jitter{suffix}_ns"] == pytest.approx(math.hypot(5.0, held * tot.E_CHARGE * 2e7 * 1e9), rel=1e-2)
    # ID = 1 fC / 20 ns = 50 nA, Cf_eff = 50 nA / 0.4 mV/ns = 125 fF, the slope at the balance is ID/Cf_eff
    assert figs["ramp_id_na"] == pytest.approx(50.0, rel=1e-3)
    assert figs["ramp_cf_ff"] == pytest.approx(125.0, rel=1e-2)
    assert figs["release_slope_ratio"] == pytest.approx(1.0, rel=1e-2)


def test_enc_jitter_old_rule_differs(tmp_path):
    # the same records read the old way: OUT's slope where HIT falls
    m = enc_folder(tmp_path)
    r10 = [r for r in post.shots(m) if r.q_fc == 10][0]
    t = r10.cols["time"]
    at_fall = post.slope_at(t, r10.cols["v(out)"], r10.t0 + (r10.lead_ns + r10.tot_ns) * 1e-9)
    assert 2e-3 / at_fall * 1e9 > 30


@pytest.mark.parametrize("columns", [("v(hit)", "v(out)"), ("v(hit)", "v(out)", "v(xfe.xdisc.da)")])
def test_enc_without_the_first_stage_fails(tmp_path, columns):
    with pytest.raises(Exception) as info:
        post.post_enc(enc_folder(tmp_path, columns=columns))
    assert isinstance(info.value, (post.PostError, waves.WaveError))


def test_enc_without_a_balance_in_hit_fails(tmp_path):
    enc_folder(tmp_path)
    for name in ("s10.dat", "s40.dat"):
        path = tmp_path / name
        lines = path.read_text().splitlines()
        # db held under da throughout: stage 1 never balances
        path.write_text("\n".join([lines[0]] + [" ".join(ln.split()[:4] + ["0.0"]) for ln in lines[1:]]) + "\n")
    with pytest.raises(ValueError):
        post.post_enc(post.read_manifest(tmp_path))


def test_enc_garbled_record_fails(tmp_path):
    enc_folder(tmp_path)
    path = tmp_path / "s10.dat"
    lines = path.read_text().splitlines()
    lines[300] = lines[300].replace("e", "x", 1)
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(waves.WaveError):
        post.post_enc(post.read_manifest(tmp_path))


def test_enc_without_jitter_noise_or_second_charge_fails(tmp_path):
    enc_folder(tmp_path)
    (tmp_path / "manifest.txt").write_text("vdd 1.2\nnoise n.txt\n" + test_discharge.discharge_files(tmp_path)
                                           + "shot enc 10 100e-9 s10.dat\nshot enc 40 100e-9 s40.dat\n")
    with pytest.raises(post.PostError):
        post.post_enc(post.read_manifest(tmp_path))
    (tmp_path / "manifest.txt").write_text("vdd 1.2\nnoise n.txt\njnoise j.txt\nshot enc 10 100e-9 s10.dat\n")
    with pytest.raises(post.PostError):
        post.post_enc(post.read_manifest(tmp_path))


# BALANCE AND RAMP

def test_last_balance_picks_the_last_crossing_in_the_window():
    t = [0, 1, 2, 3, 4, 5, 6]
    a = [1, -1, -1, 1, 1, -1, 1]
    b = [0] * 7
    assert tot.last_balance(t, a, b, 0.0, 4.0) == pytest.approx(2.5)
    assert tot.last_balance(t, a, b, 0.0, 6.0) == pytest.approx(5.5)
    assert tot.last_balance(t, a, b, 0.0, 1.0) == pytest.approx(0.5)
    with pytest.raises(ValueError):
        tot.last_balance(t, a, b, 0.6, 2.4)
    with pytest.raises(ValueError):
        tot.last_balance(t, a[:-1], b, 0.0, 6.0)


def test_ramp_slope_known_answer():
    t = [k * 1e-9 for k in range(400)]
    out = [0.8 - 0.1 * k / 50 if k < 50 else min(0.8, 0.7 + 0.4e-3 * (k - 50)) for k in range(400)]
    assert tot.ramp_slope(t, out, 0.8) == pytest.approx(0.4e-3 / 1e-9, rel=1e-6)
    with pytest.raises(ValueError):
        tot.ramp_slope(t, [0.8] * 400, 0.8)
    with pytest.raises(ValueError):
        tot.ramp_slope(t[:100], out[:100], 0.8)
