import math

import pytest

import test_loop
from knit import post


def shot_file(path, t0=100e-9, width=400e-9, low=0.8 - 0.1, vdd=1.2, extra_pulse=False):
    """A HIT pulse from t0+20ns lasting WIDTH, OUT dipping to LOW at t0+60ns."""
    ts = [0, t0, t0 + 20e-9, t0 + 21e-9, t0 + 60e-9, t0 + 20e-9 + width, t0 + 21e-9 + width, 2e-6]
    hit = [0, 0, 0, vdd, vdd, vdd, 0, 0]
    out = [0.8, 0.8, 0.79, 0.789, low, 0.79, 0.795, 0.8]
    if extra_pulse:
        ts += [2.1e-6, 2.101e-6, 2.2e-6, 2.201e-6]
        hit += [0, vdd, vdd, 0]
        out += [0.8, 0.8, 0.8, 0.8]
    lines = [" time v(hit) v(out)"] + [f" {a:.9e} {b:.6e} {c:.6e}" for a, b, c in zip(ts, hit, out)]
    path.write_text("\n".join(lines) + "\n")


def test_fire_and_inl_from_a_manifest(tmp_path):
    qs = [4, 5, 6, 8, 10, 13, 15, 16, 20, 25, 32, 40, 50]
    man = ["vdd 1.2"]
    for q in qs:
        shot_file(tmp_path / f"s{q}.dat", width=(100 + 20 * q) * 1e-9, low=0.8 - 0.008 * q)
        man.append(f"shot fire {q} 100e-9 s{q}.dat")
    (tmp_path / "manifest.txt").write_text("\n".join(man) + "\n")
    figs = post.post_fire(post.read_manifest(tmp_path))
    assert figs["missed"] == 0 and figs["nonmonotonic"] == 0
    assert figs["top_slope_ratio"] == pytest.approx(1.0, rel=1e-3)


def test_shot_widths_and_lead(tmp_path):
    shot_file(tmp_path / "a.dat", width=400e-9)
    r = post.analyse_shot("main", 10, 100e-9, tmp_path / "a.dat", 1.2)
    assert r.pulses == 1
    assert r.tot_ns == pytest.approx(400, abs=0.1)
    assert r.lead_ns == pytest.approx(20.5, abs=0.1)
    assert r.peak_mv == pytest.approx(100, abs=0.1)


def test_second_pulse_is_counted(tmp_path):
    shot_file(tmp_path / "a.dat", extra_pulse=True)
    r = post.analyse_shot("fire", 10, 100e-9, tmp_path / "a.dat", 1.2)
    assert r.pulses == 2 and r.tot_ns is None


@pytest.mark.parametrize("text", ["vdd x\n", "shot main 6 100e-9\n", "bogus 1\n", "vdd nan\n"])
def test_garbled_manifest_fails(tmp_path, text):
    (tmp_path / "manifest.txt").write_text(text)
    with pytest.raises(post.PostError):
        post.read_manifest(tmp_path)


def test_missing_manifest_and_file_fail(tmp_path):
    with pytest.raises(post.PostError):
        post.read_manifest(tmp_path)
    (tmp_path / "manifest.txt").write_text("vdd 1.2\nshot main 6 1e-7 none.dat\n")
    with pytest.raises(post.PostError):
        post.read_manifest(tmp_path)


def test_missing_record_fails(tmp_path):
    (tmp_path / "manifest.txt").write_text("vdd 1.2\n")
    with pytest.raises(post.PostError):
        post.post_inl(post.read_manifest(tmp_path))


def test_main_exit_codes(tmp_path, capsys):
    (tmp_path / "manifest.txt").write_text("vdd 1.2\n")
    assert post.main(["inl", "--dir", str(tmp_path)]) == 1
    assert "no 'shots' record" in capsys.readouterr().err


NOISE = """inoise_total = 1.0e-03
onoise_total = 1.0e-03
onoise_total_n.x1.xmi.nsg13_lv_nmos = 6.0e-04
onoise_total_n.x1.xmi.nsg13_lv_nmos_idid = 5.0e-04
onoise_total_n.x1.xmi.nsg13_lv_nmos_flicker = 1.0e-04
onoise_total_n.x1.xr.nr1 = 7.0e-04
onoise_total_n.x1.xr.nr1 1/f noise = 1.0e-05
onoise_total_n.x1.xr.nr1_body thermal noise = 6.9e-04
onoise_total_r.x2.r3 = 2.0e-04
"""


def test_noise_contributors_devices_only_sorted(tmp_path):
    p = tmp_path / "noise2.txt"
    p.write_text(NOISE)
    vals = post.read_noise(p)
    top = post.top_contributors(vals)
    assert [n for n, _ in top] == ["n.x1.xr.nr1", "n.x1.xmi.nsg13_lv_nmos", "r.x2.r3"]


def test_noise_without_total_or_garbled_fails(tmp_path):
    p = tmp_path / "noise2.txt"
    p.write_text("inoise_total = 1e-3\n")
    with pytest.raises(post.PostError):
        post.read_noise(p)
    p.write_text("onoise_total = abc\n")
    with pytest.raises(post.PostError):
        post.read_noise(p)


def test_chain_code_read(tmp_path):
    cols = {"time": [0, 1]}
    for i in range(8):
        cols[f"v(tot{i})"] = [0, 1.2 if (37 >> i) & 1 else 0.0]
    cols["v(valid)"] = [0, 1.2]
    assert post.read_code(cols, 1.2) == (37, 1.2)
    cols["v(valid)"] = [0, 0.0]
    assert post.read_code(cols, 1.2)[0] is None
    cols["v(tot3)"] = [0, 0.6]
    with pytest.raises(post.PostError):
        post.read_code(cols, 1.2)


def test_least_margin_in_both_orders_and_empty():
    assert post.least_margin([("fold_rest", 53.0), ("load_low", 38.0)]) == 38.0
    assert post.least_margin([("load_low", 38.0), ("fold_rest", 53.0)]) == 38.0
    assert post.least_margin([("a", 5.0), ("b", -2.0)]) == -2.0
    with pytest.raises(post.PostError):
        post.least_margin([])
    with pytest.raises(post.PostError):
        post.least_margin([("a", 1.0), ("a", 2.0)])


def test_shots_in_one_record_are_cut_by_window(tmp_path):
    # two pulses in one record: 400 ns from 120 ns and 200 ns from 1020 ns
    vdd = 1.2
    ts = [0, 100e-9, 120e-9, 121e-9, 520e-9, 521e-9, 1000e-9, 1020e-9, 1021e-9, 1220e-9, 1221e-9, 1.9e-6]
    hit = [0, 0, 0, vdd, vdd, 0, 0, 0, vdd, vdd, 0, 0]
    out = [0.8] * len(ts)
    out[3], out[8] = 0.7, 0.75
    lines = [" time v(hit) v(out)"] + [f" {a:.9e} {b} {c}" for a, b, c in zip(ts, hit, out)]
    (tmp_path / "r.dat").write_text("\n".join(lines) + "\n")
    (tmp_path / "manifest.txt").write_text(
        "vdd 1.2\nshot s 10 100e-9 r.dat 990e-9\nshot s 5 1000e-9 r.dat 1.9e-6\n")
    rs = post.shots(post.read_manifest(tmp_path))
    assert [r.pulses for r in rs] == [1, 1]
    assert rs[0].tot_ns == pytest.approx(400, abs=0.5)
    assert rs[1].tot_ns == pytest.approx(200, abs=0.5)
    (tmp_path / "manifest.txt").write_text("vdd 1.2\nshot s 10 100e-9 r.dat 90e-9\n")
    with pytest.raises(post.PostError):
        post.read_manifest(tmp_path)


def write_tian(folder, freqs, loop_gain):
    """Tian's two ac files for a known loop gain T: run 1 gives Tv = T + 1 and run 2 the
    current i_l = 1/((T + 1)(T + 2)), for which (Tv Ti - 1)/(Tv + Ti + 2) is T."""
    rows1, rows2 = [" frequency re_x im_x re_y im_y"], [" frequency re_il im_il"]
    for f, t in zip(freqs, loop_gain):
        x = -(t + 1)
        il = 1 / ((t + 1) * (t + 2))
        rows1.append(f" {f:.12e} {x.real:.15e} {x.imag:.15e} 1 0")
        rows2.append(f" {f:.12e} {il.real:.15e} {il.imag:.15e}")
    (folder / "ac1.dat").write_text("\n".join(rows1) + "\n")
    (folder / "ac2.dat").write_text("\n".join(rows2) + "\n")


def write_steps(folder, up_zeta, down_zeta):
    """Shunt current stepping +20 nA at 2 us and back at 12 us, each edge a second-order
    response at 1 MHz with its own damping (1 for a plain settle)."""
    rows = [" time v(vtop) ish"]
    for k in range(22001):
        t = k * 1e-9
        y = 800e-9
        for t0, zeta, sign in ((2e-6, up_zeta, 1), (12e-6, down_zeta, -1)):
            s = t - t0
            if s > 0:
                wn = 2 * math.pi * 1e6
                if zeta >= 1:
                    r = 1 - (1 + wn * s) * math.exp(-wn * s)
                else:
                    wd = wn * math.sqrt(1 - zeta ** 2)
                    r = 1 - math.exp(-zeta * wn * s) * math.sin(wd * s + math.acos(zeta)) / math.sqrt(1 - zeta ** 2)
                y += sign * 20e-9 * r
        vtop = 0.8 + 1e4 * (y - 800e-9) * math.exp(-(t % 10e-6) / 1e-6)
        rows.append(f" {t:.9e} {vtop:.12e} {y:.12e}")
    (folder / "step.dat").write_text("\n".join(rows) + "\n")
    (folder / "manifest.txt").write_text(
        "ac ac1.dat ac2.dat\nstep step.dat 2e-6 12e-6\nstep step.dat 12e-6 22e-6\n")


@pytest.mark.parametrize("phases,zetas", [((-100, -150, -120), (1.0, 0.3)),
                                          ((-150, -120, -100), (0.3, 1.0))])
def test_shunt_takes_the_worst_crossing_and_edge(tmp_path, phases, zetas):
    freqs, t = test_loop.three_crossings(phases)
    write_tian(tmp_path, freqs, t)
    write_steps(tmp_path, *zetas)
    figs = post.post_shunt(post.read_manifest(tmp_path))
    assert figs["pm_deg"] == pytest.approx(30, abs=1e-3)
    assert figs["pm_at_mhz"] == pytest.approx(1e-4 if phases[0] == -150 else 1e-3, rel=1e-4)
    assert figs["ugf_mhz"] == pytest.approx(1e-2, rel=1e-4)
    assert figs["crossings"] == 3
    assert figs["loop_gain_lf_db"] == pytest.approx(39.8, abs=0.01)
    os_ratio = math.exp(-math.pi * 0.3 / math.sqrt(0.91))
    assert figs["step_overshoot_pct"] == pytest.approx(100 * os_ratio, rel=1e-3)
    assert figs["step_fallback_pct"] == pytest.approx(100 * (os_ratio + os_ratio ** 2), rel=1e-3)
    assert figs["step_swings"] == 4
    assert figs["step_move_na"] == pytest.approx(20, rel=1e-3)
    # the ringing edge's envelope, exp(-zeta wn t)/sqrt(1 - zeta^2), falls under 1 % at 2.47 us,
    # and its last swing out of the band ends a little before that
    assert 2.0 < figs["step_settle_us"] < 2.47
    assert figs["vtop_peak_mv"] > 0


def test_shunt_plain_edges(tmp_path):
    freqs, t = test_loop.three_crossings((-100, -120, -110))
    write_tian(tmp_path, freqs, t)
    write_steps(tmp_path, 1.0, 1.0)
    figs = post.post_shunt(post.read_manifest(tmp_path))
    assert figs["pm_deg"] == pytest.approx(60, abs=1e-3)
    assert figs["step_swings"] == 0
    assert figs["step_fallback_pct"] == 0
    assert figs["step_overshoot_pct"] == pytest.approx(0, abs=1e-3)
    assert figs["step_settle_us"] == pytest.approx(6.638 / (2 * math.pi), rel=2e-3)


@pytest.mark.parametrize("text", ["step step.dat 2e-6\n", "step step.dat 12e-6 2e-6\n",
                                  "step step.dat 2e-6 x\n", "step none.dat 2e-6 12e-6\n"])
def test_garbled_step_record_fails(tmp_path, text):
    (tmp_path / "step.dat").write_text(" time v(vtop) ish\n 0 0.8 1e-6\n 1e-6 0.8 1e-6\n")
    (tmp_path / "manifest.txt").write_text(text)
    with pytest.raises(post.PostError):
        post.read_manifest(tmp_path)


def test_shunt_missing_records_and_columns_fail(tmp_path):
    freqs, t = test_loop.three_crossings((-100, -120, -110))
    write_tian(tmp_path, freqs, t)
    (tmp_path / "manifest.txt").write_text("ac ac1.dat ac2.dat\n")
    with pytest.raises(post.PostError):
        post.post_shunt(post.read_manifest(tmp_path))
    write_steps(tmp_path, 1.0, 1.0)
    text = (tmp_path / "step.dat").read_text().replace(" ish", " i_shunt", 1)
    (tmp_path / "step.dat").write_text(text)
    assert post.main(["shunt", "--dir", str(tmp_path)]) == 1
    write_steps(tmp_path, 1.0, 1.0)
    rows = (tmp_path / "ac2.dat").read_text().splitlines()
    (tmp_path / "ac2.dat").write_text("\n".join(rows[:-1]) + "\n")
    assert post.main(["shunt", "--dir", str(tmp_path)]) == 1
