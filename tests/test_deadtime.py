import math
import re
from pathlib import Path

import pytest

from knit import deadtime as dt

ROOT = Path(__file__).resolve().parents[1]


def hit_record(edges, vdd=1.2, stop=3e-6):
    """Times and HIT for pulses between (rise, fall) pairs, 1 ns edges; fall None stays high."""
    t, hit = [0.0], [0.0]
    for rise, fall in edges:
        t += [rise, rise + 1e-9]
        hit += [0.0, vdd]
        if fall is not None:
            t += [fall, fall + 1e-9]
            hit += [vdd, 0.0]
    if t[-1] < stop:
        t.append(stop)
        hit.append(hit[-1])
    return t, hit


# RECORDS

def test_release_is_the_falling_edge():
    t, hit = hit_record([(40e-9, 1.1e-6)])
    start, end = dt.only_pulse(t, hit, 1.2)
    assert start == pytest.approx(40.5e-9, abs=1e-12)
    assert end == pytest.approx(1.1005e-6, abs=1e-12)


@pytest.mark.parametrize("edges", [[], [(40e-9, None)], [(40e-9, 100e-9), (200e-9, 300e-9)]])
def test_release_needs_one_complete_pulse(edges):
    with pytest.raises(dt.DeadTimeError):
        dt.only_pulse(*hit_record(edges), 1.2)


def test_second_pulse_width():
    t, hit = hit_record([(40e-9, 1.1e-6), (1.4e-6, 1.67e-6)])
    assert dt.second_tot_ns(t, hit, 1.2, 1.35e-6) == pytest.approx(270.0, abs=1e-6)


def test_second_pulse_missing_or_unfinished_is_none():
    assert dt.second_tot_ns(*hit_record([(40e-9, 1.1e-6)]), 1.2, 1.35e-6) is None
    assert dt.second_tot_ns(*hit_record([(40e-9, 1.1e-6), (1.4e-6, None)]), 1.2, 1.35e-6) is None


def test_first_pulse_must_end_before_the_second_charge():
    with pytest.raises(dt.DeadTimeError):
        dt.second_tot_ns(*hit_record([(40e-9, 1.4e-6), (1.5e-6, 1.7e-6)]), 1.2, 1.35e-6)
    with pytest.raises(dt.DeadTimeError):
        dt.second_tot_ns(*hit_record([(40e-9, 0.5e-6), (0.6e-6, 0.7e-6), (1.4e-6, 1.7e-6)]), 1.2, 1.35e-6)


def test_error_sign_and_size():
    assert dt.error_pct(250.0, 252.5) == pytest.approx(1.0)
    assert dt.error_pct(250.0, 247.5) == pytest.approx(-1.0)
    assert dt.error_pct(500.0, 505.0) == pytest.approx(1.0)     # of the ToT alone
    assert dt.error_pct(250.0, None) is None
    for alone, tot in ((0.0, 250.0), (math.nan, 250.0), (250.0, 0.0), (250.0, math.inf)):
        with pytest.raises(dt.DeadTimeError):
            dt.error_pct(alone, tot)


def test_charge_is_knit_charge():
    text = (ROOT / "benches" / "strip.spice").read_text()
    m = re.search(r"^\.subckt knit_charge .*?^Iq BP MID pwl\((.*?)\)\s*$", text, re.M | re.S)
    assert m and m.group(1) == "0 0 {t0} 0 {t0+1n} {q/60n} {t0+60n} {q/60n} {t0+61n} 0"
    values = [float(v) for v in dt.charge_pwl(10.0, 1.5e-6).split()]
    times, amps = values[0::2], values[1::2]
    assert times == pytest.approx([0, 1.5e-6, 1.501e-6, 1.56e-6, 1.561e-6], abs=1e-15)
    charge = sum((b - a) * (ia + ib) / 2 for a, b, ia, ib in zip(times, times[1:], amps, amps[1:]))
    assert charge == pytest.approx(10e-15, rel=1e-9)


# SEARCH

def knee_and_tail(arm, plateau=0.45, size=2.0, tau=5.0, knee=25.0):
    """An error in % against delay in grid steps: long pulses on M1's knee before ARM, then a tail
    that falls to PLATEAU."""
    return lambda k: knee + 0.5 * k if k < arm else -(plateau + size * math.exp(-(k - arm) / tau))


def first_within(f, top=400):
    return min(k for k in range(1, top) if all(abs(f(j)) <= 1.0 for j in range(k, top)))


@pytest.mark.parametrize("arm", [3, 8, 15, 22, 30, 60])
@pytest.mark.parametrize("plateau, size_, tau", [(0.45, 2.0, 5.0), (0.2, 0.3, 4.0), (0.85, 3.0, 8.0), (0.5, 6.0, 5.0)])
def test_locate_brackets_the_crossing(arm, plateau, size_, tau):
    f = knee_and_tail(arm, plateau, size_, tau)
    calls = []

    def error_at(k):
        calls.append(k)
        return f(k)

    r = dt.locate(error_at)
    assert r.high == first_within(f)
    assert r.high - r.low == 1 and r.low in calls
    assert len(calls) == len(set(calls)) <= 12
    assert not dt.contradictions(r)


def test_locate_at_the_release_and_at_the_top():
    r = dt.locate(lambda k: 0.3)
    assert (r.low, r.high) == (0, 1)
    with pytest.raises(dt.DeadTimeError, match="no delay"):
        dt.locate(lambda k: 1.5, top=40)


def test_locate_counts_a_missing_pulse_as_a_miss():
    r = dt.locate(lambda k: None if k < 27 else -0.5)
    assert (r.low, r.high) == (26, 27)


def test_locate_sign_does_not_matter():
    f = knee_and_tail(18)
    assert dt.locate(f).high == dt.locate(lambda k: -f(k)).high == first_within(f)


def test_tail_crossing():
    assert dt.tail_crossing(10, -2.0, 20, -0.5) == pytest.approx(15.0)
    assert dt.tail_crossing(10, 25.0, 20, -0.5) is None      # on the knee
    assert dt.tail_crossing(10, -0.9, 20, -0.5) is None      # already within
    assert dt.tail_crossing(10, -2.0, 20, -2.5) is None      # not falling
    assert dt.tail_crossing(10, None, 20, -0.5) is None


def test_contradictions_in_either_order():
    # a rise back toward the limit after the dead time is no contradiction
    rising = dt.DeadTime(25, 26, {5: 21.0, 25: -1.05, 26: -0.92, 30: -0.4, 35: -0.95})
    assert dt.contradictions(rising) == []
    late_miss = dt.DeadTime(25, 26, {5: 21.0, 25: -1.05, 26: -0.92, 30: -1.2, 35: -0.4})
    assert dt.contradictions(late_miss) == [30]
    early_hold = dt.DeadTime(25, 26, {5: 0.5, 25: -1.05, 26: -0.92})
    assert dt.contradictions(early_hold) == [5]
    lost = dt.DeadTime(25, 26, {25: -1.05, 26: -0.92, 30: None})
    assert dt.contradictions(lost) == [30]


# REPORT

def runs_of(errors, tot_alone=268.0):
    return {k: (e, None if e is None else tot_alone * (1 + e / 100), "1n") for k, e in errors.items()}


def test_report_figures(capsys):
    errors = {5: 21.4, 25: -1.06, 26: -0.92, 30: -0.65}
    figs = dt.report(runs_of(errors), {"1n": 268.0}, {"1n": 1100.0}, dt.DeadTime(25, 26, errors), 0)
    assert figs == {"dead_time_ns": 260.0, "inside_err_pct": pytest.approx(21.4)}
    log = capsys.readouterr().out
    assert "10 ns grid" in log and "250 ns outside 1 %" in log


def test_report_refuses_a_miss_after_the_dead_time():
    errors = {5: 21.4, 25: -1.06, 26: -0.92, 30: -1.01}
    with pytest.raises(dt.DeadTimeError, match="30 ns|300 ns"):
        dt.report(runs_of(errors), {"1n": 268.0}, {"1n": 1100.0}, dt.DeadTime(25, 26, errors), 0)


def test_report_takes_a_rise_within_the_limit(capsys):
    errors = {5: 21.4, 25: -1.06, 26: -0.12, 30: +0.95}
    figs = dt.report(runs_of(errors), {"1n": 268.0}, {"1n": 1100.0}, dt.DeadTime(25, 26, errors), 0)
    assert figs["dead_time_ns"] == pytest.approx(26 * dt.GRID_NS)
    assert "+0.950 %" in capsys.readouterr().out


def test_report_needs_the_inside_hit():
    errors = {25: -1.06, 26: -0.92}
    with pytest.raises(dt.DeadTimeError, match="50 ns"):
        dt.report(runs_of(errors), {"1n": 268.0}, {"1n": 1100.0}, dt.DeadTime(25, 26, errors), 0)
    errors = {5: None, 25: -1.06, 26: -0.92}
    with pytest.raises(dt.DeadTimeError, match="50 ns"):
        dt.report(runs_of(errors), {"1n": 268.0}, {"1n": 1100.0}, dt.DeadTime(25, 26, errors), 0)


# NGSPICE SESSION

class FakeNgspice:
    """Stands in for ngspice: HIT pulses from each charge, halted and written as knit.deadtime asks.
    The first charge rises 40 ns after its start and lasts 1.1 us, 10 fC lasts TOT_NS alone, and a
    second charge ERROR(delay after the release in ns) % longer."""

    def __init__(self, folder, error, tot_ns=268.0, vdd=1.2, fail_steps=()):
        self.folder, self.error, self.tot, self.vdd = folder, error, tot_ns * 1e-9, vdd
        self.fail_steps = set(fail_steps)
        self.log = []
        self.t, self.q, self.second, self.step, self.stops = 0.0, 0.0, None, None, []

    def pulses(self):
        first = 20e-9 + 40e-9
        ps = [(first, first + (1.1e-6 if self.q == 50 else self.tot))]
        if self.second is not None:
            err = self.error((self.second - ps[0][1] - 0.5e-9) * 1e9)   # from the falling edge's middle
            if err is not None:
                ps.append((self.second + 40e-9, self.second + 40e-9 + self.tot * (1 + err / 100)))
        return ps

    def hit_at(self, t):
        """HIT with 1 ns edges from each pulse's start and end."""
        level = 0.0
        for a, b in self.pulses():
            rise = min(max((t - a) / 1e-9, 0.0), 1.0)
            fall = min(max((t - b) / 1e-9, 0.0), 1.0)
            level += self.vdd * (rise - fall)
        return level

    def advance(self):
        edges = sorted(e + 1e-9 for p in self.pulses() for e in p if e + 1e-9 > self.t)
        limit = min(v for kind, v in self.stops if kind == "time")
        for e in edges:
            if e > limit:
                break
            h = self.hit_at(e)
            if any((kind == ">" and h > v) or (kind == "<" and h < v) for kind, v in self.stops):
                self.t = e
                return
        self.t = limit

    def command(self, *cmds):
        self.log += cmds
        out = []
        for c in cmds:
            w = c.split()
            if w[0] == "alterparam":
                self.q = float(w[1].split("=")[1])
            elif w[0] == "reset":
                self.t, self.second = 0.0, None
            elif c == "delete all":
                self.stops = []
            elif w[:2] == ["stop", "when"]:
                kind = "time" if w[2] == "time" else w[3]
                self.stops.append((kind, float(w[4])))
            elif w[0] == "tran":
                self.step = w[4]
                if self.step in self.fail_steps:
                    raise dt.TrimError("ngspice failed: ['doAnalyses: TRAN:  Timestep too small; time = 1e-7']")
                self.advance()
            elif w[0] == "resume":
                self.advance()
            elif w[0] == "alter":
                self.second = float(c.split("[")[2].split()[2])
            elif c == "print thalt":
                out.append(f"thalt = {self.t:.12e}")
            elif c == "print hhalt":
                out.append(f"hhalt = {self.hit_at(self.t):.6e}")
            elif w[0] == "wrdata":
                ts = sorted({0.0, self.t} | {e + d for p in self.pulses() for e in p for d in (0, 1e-9) if e + d < self.t})
                lines = [" time v(hit)"] + [f" {x:.12e} {self.hit_at(x):.6e}" for x in ts]
                (self.folder / w[1]).write_text("\n".join(lines) + "\n")
        return out

    value = staticmethod(dt.Session.value)


def test_channel_places_the_second_charge_after_the_release(tmp_path):
    fake = FakeNgspice(tmp_path, lambda d: 30.0 if d < 200 else -0.5 * 250 / d)
    ch = dt.Channel(fake, 1.2)
    err, tot, step = ch.run(250e-9)
    assert err == pytest.approx(-0.5, abs=1e-6) and tot == pytest.approx(268.0 * 0.995, abs=1e-3)
    assert step == "1n" and ch.alone == {"1n": pytest.approx(268.0, abs=1e-6)}
    assert ch.first == {"1n": pytest.approx(1100.0, abs=1e-6)}
    assert any(c.startswith("alter @i.xp.iq[pwl]") for c in fake.log)
    assert fake.second == pytest.approx(20e-9 + 40e-9 + 1.1e-6 + 0.5e-9 + 250e-9, abs=1e-15)
    assert ch.run(100e-9)[0] == pytest.approx(30.0)


def test_channel_without_a_second_pulse(tmp_path):
    ch = dt.Channel(FakeNgspice(tmp_path, lambda d: None), 1.2)
    assert ch.run(100e-9)[:2] == (None, None)


def test_channel_reruns_a_failed_step_with_its_own_reference(tmp_path):
    fake = FakeNgspice(tmp_path, lambda d: -0.5, fail_steps={"1n"})
    ch = dt.Channel(fake, 1.2)
    err, _, step = ch.run(250e-9)
    assert step == "0.5n" and set(ch.alone) == {"0.5n"} and ch.reruns == 1
    assert err == pytest.approx(-0.5, abs=1e-6)
    fake.fail_steps = {"1n", "0.5n"}
    with pytest.raises(dt.DeadTimeError, match="every step limit"):
        ch.run(300e-9)


def test_channel_refuses_a_garbled_record(tmp_path):
    fake = FakeNgspice(tmp_path, lambda d: -0.5)
    ch = dt.Channel(fake, 1.2)
    real = fake.command

    def garble(*cmds):
        out = real(*cmds)
        for c in cmds:
            if c.startswith("wrdata"):
                (tmp_path / c.split()[1]).write_text(" time v(hit)\n 0 abc\n 1e-9 0\n")
        return out

    fake.command = garble
    with pytest.raises(dt.waves.WaveError):
        ch.run(250e-9)
