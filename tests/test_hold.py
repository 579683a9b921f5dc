import pytest

from knit import post
from test_post import shot_file


def hit_file(path, edges, vdd=1.2, stop=6e-6):
    """A HIT record rising at each odd edge and falling at each even one (times in s)."""
    ts, hit, level = [0.0], [0.0], 0.0
    for e in edges:
        ts += [e, e + 1e-9]
        hit += [level, vdd - level]
        level = vdd - level
    ts.append(stop)
    hit.append(level)
    lines = [" time v(hit) v(out)"] + [f" {a:.9e} {b:.6e} 8.0e-01" for a, b in zip(ts, hit)]
    path.write_text("\n".join(lines) + "\n")


def hold_manifest(tmp_path, near_extra=None, alone=260e-9, pile=262e-9, pile56=263e-9, first56=56):
    man = ["vdd 1.2"]
    for q in (2, 3, 4):
        shot_file(tmp_path / f"n{q}.dat", width=100e-9, extra_pulse=(q == near_extra))
        man.append(f"shot near {q} 100e-9 n{q}.dat")
    shot_file(tmp_path / "a.dat", width=alone)
    man.append("shot alone 10 100e-9 a.dat")
    shot_file(tmp_path / "p.dat", width=pile)
    man.append("shot first 50 100e-9 p.dat 1.6e-6")
    man.append("shot pile 10 100e-9 p.dat 2.2e-6")
    shot_file(tmp_path / "p56.dat", width=pile56)
    man.append(f"shot first {first56} 100e-9 p56.dat 1.6e-6")
    man.append("shot pile 10 100e-9 p56.dat 2.2e-6")
    (tmp_path / "manifest.txt").write_text("\n".join(man) + "\n")
    return post.read_manifest(tmp_path)


def test_pileup_error_known_answers():
    assert post.pileup_error_pct(250.0, 252.5) == pytest.approx(1.0)
    assert post.pileup_error_pct(250.0, 247.5) == pytest.approx(1.0)
    assert post.pileup_error_pct(500.0, 505.0) == pytest.approx(1.0)   # relative to alone, not pile
    with pytest.raises(post.PostError):
        post.pileup_error_pct(0.0, 250.0)


def test_hold_figures(tmp_path):
    figs = post.post_hold(hold_manifest(tmp_path, alone=260e-9, pile=262.6e-9, pile56=265.2e-9))
    assert figs["near_pulses_max"] == 1 and figs["near_fired"] == 3
    assert figs["pileup_err_pct"] == pytest.approx(1.0, abs=0.02)
    assert figs["pileup56_err_pct"] == pytest.approx(2.0, abs=0.02)
    assert figs["tot_pile56_ns"] == pytest.approx(265.2, abs=0.05)


def test_pileups_keep_their_own_figures_in_either_order(tmp_path):
    figs = post.post_hold(hold_manifest(tmp_path, alone=260e-9, pile=252.2e-9, pile56=260.52e-9))
    assert figs["pileup_err_pct"] == pytest.approx(3.0, abs=0.02)
    assert figs["pileup56_err_pct"] == pytest.approx(0.2, abs=0.02)
    figs = post.post_hold(hold_manifest(tmp_path, alone=260e-9, pile=260.52e-9, pile56=252.2e-9))
    assert figs["pileup_err_pct"] == pytest.approx(0.2, abs=0.02)
    assert figs["pileup56_err_pct"] == pytest.approx(3.0, abs=0.02)


def test_hold_needs_the_56_fc_pileup(tmp_path):
    m = hold_manifest(tmp_path)
    m.shots = [s for s in m.shots if s[3].name != "p56.dat"]
    with pytest.raises(post.PostError, match="56 fC"):
        post.post_hold(m)
    with pytest.raises(post.PostError, match="unexpected"):
        post.post_hold(hold_manifest(tmp_path, first56=60))


def test_hold_pileup_needs_both_shots_in_one_record(tmp_path):
    m = hold_manifest(tmp_path)
    m.shots = [s for s in m.shots if not (s[0] == "first" and s[1] == 56)]
    with pytest.raises(post.PostError, match="alone, not a first"):
        post.post_hold(m)


def test_hold_pileup_must_be_one_pulse(tmp_path):
    m = hold_manifest(tmp_path)
    shot_file(tmp_path / "p56.dat", width=263e-9, extra_pulse=True)
    with pytest.raises(post.PostError, match="pulses"):
        post.post_hold(m)


def test_hold_counts_a_second_pulse_near_threshold(tmp_path):
    figs = post.post_hold(hold_manifest(tmp_path, near_extra=3))
    assert figs["near_pulses_max"] == 2


def test_hold_needs_every_shot(tmp_path):
    m = hold_manifest(tmp_path)
    m.shots = [s for s in m.shots if s[0] != "alone"]
    with pytest.raises(post.PostError, match="alone"):
        post.post_hold(m)


def test_pulses_before_hold():
    assert post.pulses_before_hold([]) == (0, False)
    assert post.pulses_before_hold([(1.0, None)]) == (0, True)
    assert post.pulses_before_hold([(1.0, 2.0), (3.0, None)]) == (1, True)
    assert post.pulses_before_hold([(1.0, 2.0), (3.0, 4.0)]) == (2, False)


def steady_manifest(tmp_path, step_edges, ramp_edges):
    man = ["vdd 1.2"]
    for level, edges in step_edges.items():
        hit_file(tmp_path / f"s{level}.dat", edges)
        man.append(f"shot step {level} 300e-9 s{level}.dat")
    hit_file(tmp_path / "r.dat", ramp_edges)
    man.append("shot ramp 3.75 300e-9 r.dat")
    (tmp_path / "manifest.txt").write_text("\n".join(man) + "\n")
    return post.read_manifest(tmp_path)


def test_steady_worst_in_either_order(tmp_path):
    one = [400e-9, 450e-9, 600e-9]                       # a held pulse, then HIT held
    train = [400e-9, 420e-9, 700e-9, 720e-9, 1e-6]       # two pulses, then held
    m = steady_manifest(tmp_path, {15: one, 30: train}, [3.5e-6])
    assert post.post_steady(m)["steady_pulses_max"] == 2
    m = steady_manifest(tmp_path, {15: train, 30: one}, [3.5e-6])
    assert post.post_steady(m)["steady_pulses_max"] == 2


def test_steady_hold_current_from_the_ramp(tmp_path):
    m = steady_manifest(tmp_path, {15: [400e-9, 450e-9, 600e-9]}, [3.5e-6])
    figs = post.post_steady(m)
    assert figs["steady_pulses_max"] == 1
    assert figs["hold_current_na"] == pytest.approx(3.75 * 3.2, rel=2e-3)


def test_steady_ramp_must_hold(tmp_path):
    m = steady_manifest(tmp_path, {15: [400e-9, 450e-9, 600e-9]}, [3.5e-6, 3.6e-6])
    with pytest.raises(post.PostError, match="does not hold"):
        post.post_steady(m)


def test_steady_rejects_an_unknown_set_and_garbled_record(tmp_path):
    m = steady_manifest(tmp_path, {15: [400e-9, 450e-9, 600e-9]}, [3.5e-6])
    (tmp_path / "manifest.txt").write_text((tmp_path / "manifest.txt").read_text() + "shot plateau 5 300e-9 r.dat\n")
    with pytest.raises(post.PostError, match="unknown"):
        post.post_steady(post.read_manifest(tmp_path))
    (tmp_path / "s15.dat").write_text(" time v(hit) v(out)\n 0.0 abc 0.8\n")
    with pytest.raises(Exception):
        post.post_steady(m)
