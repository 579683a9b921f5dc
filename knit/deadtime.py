"""The dead-time bench: how soon after a release a second charge is measured right (signoff command)."""
from __future__ import annotations

import math
import sys
from dataclasses import dataclass
from typing import Callable

from knit import waves
from knit.trim import Session, TrimError, deck, signoff_env, trim_tt

FIRST_FC = 50.0
SECOND_FC = 10.0
LIMIT_PCT = 1.0
GRID_NS = 10.0
INSIDE_STEPS = 5       # the hit inside the dead time, 50 ns after the release
SPAN_STEPS = 20        # step out from a miss on M1's knee; it doubles while delays miss there
TAIL_STEPS = 5         # step out from a miss on the tail; it doubles too
TOP_STEPS = 300        # no delay within the limit by 3 us fails the bench
TAIL_PCT = 5.0         # a miss under this lies on OUT's return to rest; larger ones are ToTs on M1's knee
NEAR = 0.8             # of the limit: a delay that holds this close lies next to the crossing
HIGH, LOW = 0.7, 0.3   # of the supply, as knit.post reads HIT
# Transient step limits, the second only for a run that stops on 'timestep too small'. Keep 1 ns as
# in the hold bench, because a 5 ns limit turned the sign of the error at 250 ns.
STEP_LIMITS = ("1n", "0.5n")
SECOND_SOURCE = "i.xp.iq"


class DeadTimeError(RuntimeError):
    pass


# RECORDS

def only_pulse(t: list[float], hit: list[float], vdd: float) -> tuple[float, float]:
    """(start, end) of the one complete HIT pulse in a record."""
    ps = waves.pulses(t, hit, LOW * vdd, HIGH * vdd)
    if len(ps) != 1 or ps[0][1] is None:
        raise DeadTimeError(f"expected one complete HIT pulse, saw {ps}")
    return ps[0]


def second_tot_ns(t: list[float], hit: list[float], vdd: float, t_second: float) -> float | None:
    """Width in ns of the pulse that the second charge (from T_SECOND) gives, or None if it gives
    no complete pulse. The first charge must give one pulse that ends before T_SECOND."""
    ps = waves.pulses(t, hit, LOW * vdd, HIGH * vdd)
    before = [p for p in ps if p[0] < t_second]
    after = [p for p in ps if p[0] >= t_second]
    if len(before) != 1 or before[0][1] is None or not before[0][1] < t_second:
        raise DeadTimeError(f"the first charge must give one pulse that ends before {t_second:.4e} s, saw {before}")
    if len(after) != 1 or after[0][1] is None:
        return None
    return (after[0][1] - after[0][0]) * 1e9


def error_pct(alone_ns: float, tot_ns: float | None) -> float | None:
    """A piled-up charge's ToT against its ToT alone, signed, in %; no pulse (None) stays None."""
    if not (alone_ns > 0 and math.isfinite(alone_ns)):
        raise DeadTimeError(f"the ToT alone must be positive, got {alone_ns}")
    if tot_ns is None:
        return None
    if not (tot_ns > 0 and math.isfinite(tot_ns)):
        raise DeadTimeError(f"a piled-up ToT must be positive, got {tot_ns}")
    return 100.0 * (tot_ns - alone_ns) / alone_ns


def size(err: float | None) -> float:
    """|error|, a second charge with no complete pulse counting as infinitely wrong."""
    return math.inf if err is None else abs(err)


def charge_pwl(q_fc: float, t0: float) -> str:
    """knit_charge's current (benches/strip.spice) as PWL points: 60 ns with 1 ns edges from T0."""
    i = q_fc * 1e-15 / 60e-9
    points = [(0.0, 0.0), (t0, 0.0), (t0 + 1e-9, i), (t0 + 60e-9, i), (t0 + 61e-9, 0.0)]
    return " ".join(f"{a:.12g} {b:.12g}" for a, b in points)


# SEARCH

@dataclass
class DeadTime:
    low: int                         # grid steps: the latest delay outside the limit (0: the release)
    high: int                        # grid steps: the earliest delay within it
    errors: dict[int, float | None]  # every delay run, in grid steps, and its error in %


def tail_crossing(k1: int, e1: float | None, k2: int, e2: float | None, limit: float = LIMIT_PCT) -> float | None:
    """Where |error| reaches LIMIT on the line in log |error| through two delays; None unless both
    lie on the tail and the error falls from K1 to K2."""
    a, b = size(e1), size(e2)
    if not (k2 > k1 and limit < a <= TAIL_PCT and 0 < b < a):
        return None
    return k1 + (k2 - k1) * math.log(a / limit) / math.log(a / b)


def locate(error_at: Callable[[int], float | None], first: int = INSIDE_STEPS, top: int = TOP_STEPS,
           span: int = SPAN_STEPS, tail_span: int = TAIL_STEPS, limit: float = LIMIT_PCT) -> DeadTime:
    """The earliest delay on the grid whose |error| is within LIMIT, and the delay one step under it
    outside. ERROR_AT(k) runs the second charge k grid steps after the release. Assumes one
    crossing: every delay under the dead time misses and every later one holds. Guesses along the
    tail only choose which delays run; the answer is always a bracket of two runs."""
    if not 0 < first < top or span < 1 or tail_span < 1:
        raise ValueError("the search needs 0 < first < top and spans of at least one step")
    errors: dict[int, float | None] = {}

    def holds(k: int) -> bool:
        if k not in errors:
            errors[k] = error_at(k)
        return size(errors[k]) <= limit

    def on_tail(k: int) -> bool:
        return limit < size(errors[k]) <= TAIL_PCT

    # UPWARD UNTIL A DELAY HOLDS
    if holds(first):
        low, high = 0, first
    else:
        low, high = first, None
    while high is None:
        if low >= top:
            raise DeadTimeError(f"no delay up to {top * GRID_NS:g} ns measures within {limit:g} %")
        if on_tail(low):
            tail = sorted(k for k in errors if k < low and on_tail(k))
            x = tail_crossing(tail[-1], errors[tail[-1]], low, errors[low], limit) if tail else None
            k = low + tail_span if x is None else min(max(math.ceil(x), low + 1), low + tail_span)
            tail_span *= 2
        else:
            k = low + span
            span *= 2
        k = min(k, top)
        if holds(k):
            high = k
        else:
            low = k

    # INWARD: ALONG THE TAIL, ELSE BY HALVES
    # The tail guess gives way to a halving once it has moved one end twice running. A delay that
    # holds within NEAR of the limit lies close to the crossing, so the delay under it runs first,
    # once.
    moved, last, walked = 0, "", False
    while high - low > 1:
        x = tail_crossing(low, errors[low], high, errors[high], limit) if low and moved < 2 else None
        if x is not None:
            k = round(x)
        elif size(errors[high]) >= NEAR * limit and not walked:
            k, walked = high - 1, True
        else:
            k, walked = (low + high) // 2, False
        k = min(max(k, low + 1), high - 1)
        end = "high" if holds(k) else "low"
        if end == "high":
            high = k
        else:
            low = k
        if x is None:
            moved, last = 0, ""
        else:
            moved, last = (moved + 1 if end == last else 1), end
    return DeadTime(low, high, errors)


def contradictions(result: DeadTime, limit: float = LIMIT_PCT) -> list[int]:
    """Delays run, in grid steps, that break the one crossing that locate() assumes: one at or
    after the dead time outside LIMIT, or one before it within. An empty list means none."""
    return sorted(k for k, e in result.errors.items()
                  if (k >= result.high) != (size(e) <= limit))


# NGSPICE

class Channel:
    """knit_frontend on the strip in one ngspice session: a first charge, then a second one
    placed by the release measured in the same run. Every delay runs the first pulse again,
    because ngspice's snload crashes on resume under the sign-off's rshunt option."""

    TSTOP = "50u"   # never reached: every stage halts on its condition or its time limit

    def __init__(self, session: Session, vdd: float):
        self.s = session
        self.vdd = vdd
        self.alone: dict[str, float] = {}
        self.first: dict[str, float] = {}
        self.reruns = 0
        self.s.command("set wr_singlescale", "set wr_vecnames")

    def halt(self, condition: str, limit_s: float, start: str = "resume") -> tuple[float, float]:
        """Run on until CONDITION or time LIMIT_S: (time, HIT) where it halted."""
        out = self.s.command("delete all", f"stop when {condition}", f"stop when time > {limit_s:.12g}", start,
                             "delete all", "let thalt = time[length(time) - 1]",
                             "let hhalt = v(hit)[length(v(hit)) - 1]", "print thalt", "print hhalt")
        return self.s.value(out, "thalt"), self.s.value(out, "hhalt")

    def pulse(self, q_fc: float, step: str) -> float:
        """A new transient of Q_FC, halted once HIT has fallen; the time it halted."""
        high, low = HIGH * self.vdd, LOW * self.vdd
        self.s.command(f"alterparam qin={q_fc:g}", "reset", "save hit")
        t, h = self.halt(f"v(hit) > {high:.6g}", 1e-6, start=f"tran 0.5n {self.TSTOP} 0 {step}")
        if not h > high:
            raise DeadTimeError(f"{q_fc:g} fC gave no HIT pulse within 1 us")
        t, h = self.halt(f"v(hit) < {low:.6g}", t + 5e-6)
        if not h < low:
            raise DeadTimeError(f"HIT from {q_fc:g} fC stayed high for 5 us")
        return t

    def record(self, name: str) -> tuple[list[float], list[float]]:
        path = self.s.folder / name
        path.unlink(missing_ok=True)
        self.s.command(f"wrdata {name} v(hit)")
        cols = waves.read_wrdata(path)
        return cols[next(iter(cols))], waves.column_any(cols, "v(hit)", "hit")

    def tot_alone_ns(self, step: str) -> float:
        if step not in self.alone:
            self.pulse(SECOND_FC, step)
            start, end = only_pulse(*self.record(f"alone_{step}.dat"), self.vdd)
            self.alone[step] = (end - start) * 1e9
        return self.alone[step]

    def second(self, delay_s: float, step: str) -> float | None:
        """FIRST_FC, then SECOND_FC from DELAY_S after its release: the second one's ToT in ns."""
        halted = self.pulse(FIRST_FC, step)
        start, t_rel = only_pulse(*self.record("release.dat"), self.vdd)
        self.first[step] = (t_rel - start) * 1e9
        t_second = t_rel + delay_s
        if not t_second > halted:
            raise DeadTimeError(f"{delay_s * 1e9:g} ns after the release is before the run halted there")
        self.s.command(f"alter @{SECOND_SOURCE}[pwl] = [ {charge_pwl(SECOND_FC, t_second)} ]")
        t, h = self.halt(f"v(hit) > {HIGH * self.vdd:.6g}", t_second + 1e-6)
        if h > HIGH * self.vdd:
            self.halt(f"v(hit) < {LOW * self.vdd:.6g}", t + 5e-6)
        t, hit = self.record(f"second_{delay_s * 1e9:.0f}ns.dat")
        return second_tot_ns(t, hit, self.vdd, t_second)

    def run(self, delay_s: float) -> tuple[float | None, float | None, str]:
        """(error %, ToT ns, step limit) of SECOND_FC DELAY_S after the release of FIRST_FC. A run
        that stops on 'timestep too small' runs again, with its own reference, at a finer step."""
        last = None
        for step in STEP_LIMITS:
            try:
                alone = self.tot_alone_ns(step)
                tot = self.second(delay_s, step)
            except TrimError as exc:
                if "Timestep too small" not in str(exc):
                    raise
                last = exc
                self.reruns += 1
                continue
            return error_pct(alone, tot), tot, step
        raise DeadTimeError(f"{delay_s * 1e9:g} ns failed at every step limit ({last})")


def report(runs: dict[int, tuple[float | None, float | None, str]], alone: dict[str, float],
           first: dict[str, float], result: DeadTime, reruns: int) -> dict[str, float]:
    """The log's lines and the bench's figures; a search that its own runs contradict raises."""
    print(f"  delay: from the release of {FIRST_FC:g} fC (HIT falling through half the supply) to the "
          f"start of {SECOND_FC:g} fC, on a {GRID_NS:g} ns grid")
    for step, tot in alone.items():
        print(f"  {SECOND_FC:g} fC alone: ToT {tot:.3f} ns (step limit {step})")
    for step, tot in first.items():
        print(f"  {FIRST_FC:g} fC: ToT {tot:.3f} ns (step limit {step})")
    for k in sorted(runs):
        err, tot, step = runs[k]
        shown = "no complete pulse" if tot is None else f"ToT {tot:.3f} ns, error {err:+.3f} %"
        finer = "" if step == STEP_LIMITS[0] else f" (step limit {step})"
        print(f"  delay {k * GRID_NS:6g} ns: {shown}{finer}")
    low, high = result.low * GRID_NS, result.high * GRID_NS
    below = "the release itself, not run" if result.low == 0 else f"{low:g} ns outside {LIMIT_PCT:g} %"
    print(f"  dead time {high:g} ns ({below}); {len(runs)} delays run, {reruns} runs at a finer step")
    print("  assumed: one crossing, every delay under the dead time outside the limit and every later one within")
    bad = contradictions(result)
    if bad:
        shown = ", ".join(f"{k * GRID_NS:g} ns" for k in bad)
        raise DeadTimeError(f"delays {shown} break the one crossing, so the dead time is not shown")
    after = [k for k in runs if k >= result.high]
    worst = max(after, key=lambda k: size(runs[k][0]))
    print(f"  checked: the {len(runs)} delays run miss before {high:g} ns and hold from it; the largest "
          f"error from it up is {runs[worst][0]:+.3f} % at {worst * GRID_NS:g} ns")
    inside = runs.get(INSIDE_STEPS)
    if inside is None or inside[0] is None:
        raise DeadTimeError(f"no error at {INSIDE_STEPS * GRID_NS:g} ns after the release")
    if INSIDE_STEPS >= result.high:
        print(f"  note: {INSIDE_STEPS * GRID_NS:g} ns is not inside the dead time")
    return {"dead_time_ns": high, "inside_err_pct": abs(inside[0])}


def main() -> int:
    try:
        folder, header, netlist, vdd = signoff_env()
        text = deck(header, netlist, trim_tt(), title="KNIT dead-time bench: a second charge after a release",
                    extra=("XP mid 0 knit_charge q=0 t0=1",))
        s = Session(folder, text, vdd, log_name="deadtime")
        try:
            ch = Channel(s, vdd)
            runs: dict[int, tuple[float | None, float | None, str]] = {}

            def error_at(k: int) -> float | None:
                runs[k] = ch.run(k * GRID_NS * 1e-9)
                return runs[k][0]

            result = locate(error_at)
        finally:
            s.close()
        figs = report(runs, ch.alone, ch.first, result, ch.reruns)
    except (DeadTimeError, TrimError, waves.WaveError, ValueError, OSError) as exc:
        print(f"knit.deadtime: {exc}", file=sys.stderr)
        return 1
    for name, val in figs.items():
        print(f"{name} = {val:.6g}")
    return 0


if __name__ == "__main__":
    raise SystemExit(main())
