import pytest

import test_loop
import test_post
from knit import leakage, post


# SHIFTS AND THE LOOP'S SINK

def test_shift_is_a_share_of_the_full_tot():
    assert leakage.shift_pct(1012.0, 1000.0, 1200.0) == pytest.approx(1.0)
    assert leakage.shift_pct(988.0, 1000.0, 1200.0) == pytest.approx(1.0)
    assert leakage.shift_pct(1000.0, 1000.0, 600.0) == 0


@pytest.mark.parametrize("full", [0.0, -5.0])
def test_shift_needs_a_positive_full_tot(full):
    with pytest.raises(leakage.LeakageError):
        leakage.shift_pct(1.0, 2.0, full)


@pytest.mark.parametrize("root,slope", [(1.3, 0.6), (-4.0, -1.0), (7.5, 2e-4)])
def test_secant_finds_the_crossing_either_way(root, slope):
    f = lambda x: slope * (x - root) + 0.01 * slope * (x - root) ** 3
    assert leakage.secant_root(f, -10, 10) == pytest.approx(root, abs=leakage.TOL_NA)
    assert leakage.secant_root(f, 10, -10) == pytest.approx(root, abs=leakage.TOL_NA)


def test_secant_refuses_a_crossing_outside():
    with pytest.raises(leakage.LeakageError, match="outside"):
        leakage.secant_root(lambda x: x - 20.0, -10, 10)


def test_secant_that_does_not_close_fails():
    with pytest.raises(leakage.LeakageError, match="not found"):
        leakage.secant_root(lambda x: (x - 1.234) ** 3 + 1e-9 * x, -10, 10, tol=1e-9, steps=3)


class FakeSession:
    """OUT - VTOP falling 0.65 mV/nA through zero at CROSS nA of injected current."""

    def __init__(self, cross):
        self.cross, self.il = cross, 0.0

    def command(self, *cmds):
        for c in cmds:
            if c.startswith("alterparam il="):
                self.il = float(c.split("=")[1].rstrip("n"))
        return [f"off = {-0.65e-3 * (self.il - self.cross):.9e}"]

    value = staticmethod(__import__("knit.trim", fromlist=["Session"]).Session.value)


@pytest.mark.parametrize("cross", [-3.2, 2.5])
def test_sink_is_the_crossing_with_its_sign_turned(cross):
    assert leakage.sink_na(FakeSession(cross)) == pytest.approx(-cross, abs=leakage.TOL_NA)


# LCOMP HIGH STEADY CURRENTS

def leak_record(path, edges, out_end, top=0.8):
    rows = [" time v(hit) v(out) v(xfe.vtop)"]
    n = 2001
    for k in range(n):
        t = k * 10e-9
        high = sum(t >= e for e in edges) % 2 == 1
        out = top + (out_end - top) * k / (n - 1)
        rows.append(f" {t:.9e} {1.2 if high else 0.0} {out:.9e} {top}")
    path.write_text("\n".join(rows) + "\n")


def leak_manifest(tmp_path, steps, ramp_edges):
    man = ["vdd 1.2"]
    for level, (edges, out_end) in steps.items():
        leak_record(tmp_path / f"s{level}.dat", edges, out_end)
        man.append(f"shot step {level} 300e-9 s{level}.dat")
    leak_record(tmp_path / "r.dat", ramp_edges, 0.8)
    man.append("shot ramp 2 300e-9 r.dat")
    (tmp_path / "manifest.txt").write_text("\n".join(man) + "\n")
    return post.read_manifest(tmp_path)


def test_leaksteady_counts_unsettled_steps_in_either_order(tmp_path):
    good = ([400e-9, 500e-9, 1e-6, 6e-6], 0.8002)      # two pulses, then low on VTOP
    held = ([400e-9], 0.79)                             # HIT still high, OUT 10 mV low
    off = ([400e-9, 6e-6], 0.7985)                      # low, but 1.5 mV under VTOP
    figs = post.post_leaksteady(leak_manifest(tmp_path, {30: good, 60: held}, []))
    assert figs["lcomp_steps_unsettled"] == 1
    assert figs["lcomp_step_pulses_max"] == 2
    figs = post.post_leaksteady(leak_manifest(tmp_path, {30: off, 60: good}, []))
    assert figs["lcomp_steps_unsettled"] == 1
    figs = post.post_leaksteady(leak_manifest(tmp_path, {30: good, 60: good}, [2e-6, 2.1e-6]))
    assert figs["lcomp_steps_unsettled"] == 0
    assert figs["lcomp_ramp_pulses"] == 1


def test_leaksteady_needs_its_ramp_and_known_sets(tmp_path):
    leak_manifest(tmp_path, {30: ([400e-9, 6e-6], 0.8)}, [])
    text = (tmp_path / "manifest.txt").read_text().replace("shot ramp", "shot plateau")
    (tmp_path / "manifest.txt").write_text(text)
    with pytest.raises(post.PostError, match="unknown"):
        post.post_leaksteady(post.read_manifest(tmp_path))
    (tmp_path / "manifest.txt").write_text("vdd 1.2\nshot step 30 300e-9 s30.dat\n")
    with pytest.raises(post.PostError, match="no ramp"):
        post.post_leaksteady(post.read_manifest(tmp_path))


# THE LEAKAGE LOOP

def test_leakloop_takes_the_worst_crossing_of_a_lagging_loop(tmp_path):
    # three crossings of test_loop's shape, turned 90 deg back so it starts like an integrator
    freqs, t = test_loop.three_crossings((-60, -110, -80))
    test_post.write_tian(tmp_path, freqs, [x * -1j for x in t])
    (tmp_path / "manifest.txt").write_text("ac ac1.dat ac2.dat\n")
    figs = post.post_leakloop(post.read_manifest(tmp_path))
    assert figs["pm_deg"] == pytest.approx(-20, abs=1e-3)
    assert figs["ugf_khz"] == pytest.approx(10, rel=1e-4)
    assert figs["crossings"] == 3


def test_leakloop_with_a_short_record_fails(tmp_path):
    freqs, t = test_loop.three_crossings((-100, -120, -110))
    test_post.write_tian(tmp_path, freqs, t)
    rows = (tmp_path / "ac2.dat").read_text().splitlines()
    (tmp_path / "ac2.dat").write_text("\n".join(rows[:-1]) + "\n")
    (tmp_path / "manifest.txt").write_text("ac ac1.dat ac2.dat\n")
    assert post.main(["leakloop", "--dir", str(tmp_path)]) == 1


def test_full_tot_on_the_line():
    assert leakage.full_tot(300.0, 900.0) == pytest.approx(1100.0)


@pytest.mark.parametrize("low,high", [(900.0, 300.0), (0.0, 900.0), (500.0, 500.0)])
def test_full_tot_refuses_a_falling_or_empty_line(low, high):
    with pytest.raises(leakage.LeakageError):
        leakage.full_tot(low, high)


def integrator_loop(sign):
    """T = sign * K / (j f / 1 kHz) / (1 + j f / 2 MHz): an integrating loop crossing near 1 kHz."""
    freqs = [10 ** (1 + k / 20) for k in range(141)]
    return freqs, [sign * 1.0 / (1j * f / 1e3) / (1 + 1j * f / 2e6) for f in freqs]


def test_leakloop_reads_an_integrating_loop():
    import tempfile, pathlib
    with tempfile.TemporaryDirectory() as d:
        folder = pathlib.Path(d)
        freqs, t = integrator_loop(1)
        test_post.write_tian(folder, freqs, t)
        (folder / "manifest.txt").write_text("ac ac1.dat ac2.dat\n")
        figs = post.post_leakloop(post.read_manifest(folder))
        assert figs["pm_deg"] == pytest.approx(90 - 0.0286, abs=0.01)
        assert figs["ugf_khz"] == pytest.approx(1.0, rel=1e-3)
        assert figs["lf_phase_deg"] == pytest.approx(-90, abs=0.1)


def test_leakloop_with_positive_feedback_has_a_negative_margin(tmp_path):
    freqs, t = integrator_loop(-1)
    test_post.write_tian(tmp_path, freqs, t)
    (tmp_path / "manifest.txt").write_text("ac ac1.dat ac2.dat\n")
    figs = post.post_leakloop(post.read_manifest(tmp_path))
    assert figs["pm_deg"] < -80
    assert figs["lf_phase_deg"] > 80
