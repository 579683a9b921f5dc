"""The trim bench: the threshold before and after trim on one mismatch sample (signoff command)."""
from __future__ import annotations

import argparse
import math
import os
import re
import subprocess
import sys
from dataclasses import dataclass, field
from pathlib import Path
from typing import Callable

from knit import waves

ROOT = Path(__file__).resolve().parents[1]
TARGET_FC = 2.0
QMAX_FC = 8.0
STEPS = 9          # bisection steps: 8 fC / 2^9 = 0.016 fC
CODES = 64
GAIN_Q = (10.0, 40.0)   # fC: the ToT gain is the width at the second less that at the first
SPAN_NOMINAL = 16  # grid steps: the estimate at TRIM_TT from OUT's rest misses the discriminator's offset
SPAN_CODE = 4      # grid steps: estimates from a measured code's threshold and the DAC's voltages


class TrimError(RuntimeError):
    pass


# BOOKKEEPING

@dataclass
class Threshold:
    fc: float             # the threshold charge (midpoint of the last bracket)
    low: float            # largest charge seen not to fire
    high: float           # smallest charge seen to fire
    bracket: str = ""     # 'fires at rest' or 'no fire at qmax' when the search hit an end


def bisect_threshold(fires: Callable[[float], bool], qmax: float = QMAX_FC, steps: int = STEPS) -> Threshold:
    """Smallest charge that fires, by bisection; FIRES(q) runs the channel at q fC."""
    if steps < 1 or qmax <= 0:
        raise ValueError("bisection needs steps >= 1 and qmax > 0")
    if fires(0.0):
        return Threshold(0.0, 0.0, 0.0, "fires at rest")
    if not fires(qmax):
        return Threshold(qmax, qmax, qmax, "no fire at qmax")
    lo, hi = 0.0, qmax
    for _ in range(steps):
        mid = 0.5 * (lo + hi)
        if fires(mid):
            hi = mid
        else:
            lo = mid
    return Threshold(0.5 * (lo + hi), lo, hi)


def last_code_below(fires_at_target: Callable[[int], bool], codes: int = CODES) -> int:
    """The largest code whose threshold is below the target (FIRES_AT_TARGET(code) true), by
    binary search over a threshold that rises with the code; -1 if no code fires."""
    return halve(fires_at_target, -1, codes)


def halve(fires: Callable[[int], bool], lo: int, hi: int) -> int:
    """The last code that fires between LO, which fires (or is -1), and HI, which does not (or is
    the code count), by halving."""
    while hi - lo > 1:
        mid = (lo + hi) // 2
        if fires(mid):
            lo = mid
        else:
            hi = mid
    return lo


def grid_step(q_fc: float, qmax: float = QMAX_FC, steps: int = STEPS) -> int:
    """The index of Q_FC on the bisection's grid (qmax / 2^steps); a charge off the grid raises."""
    n = q_fc / qmax * 2 ** steps
    k = round(n)
    if not (abs(n - k) < 1e-6 and 0 <= k <= 2 ** steps):
        raise ValueError(f"{q_fc} fC is not on the bisection's grid of {qmax / 2 ** steps:g} fC up to {qmax:g} fC")
    return k


def locate_threshold(fires: Callable[[float], bool], estimate_fc: float, known: dict[float, bool] | None = None,
                     span: int = SPAN_CODE, qmax: float = QMAX_FC, steps: int = STEPS) -> Threshold:
    """bisect_threshold's answer, from a bracket of SPAN grid steps about ESTIMATE_FC instead of
    0..qmax. An end on the wrong side of the threshold moves outward by twice the last width, so a
    poor estimate costs runs and never the answer. KNOWN holds decisions already made, by charge."""
    if steps < 1 or qmax <= 0 or span < 2:
        raise ValueError("the search needs steps >= 1, qmax > 0 and a span of at least 2 grid steps")
    top = 2 ** steps
    grid = qmax / top
    seen = {grid_step(q, qmax, steps): bool(f) for q, f in (known or {}).items()}

    def test(n: int) -> bool:
        if n not in seen:
            seen[n] = bool(fires(n * grid))
        return seen[n]

    # first bracket, inside what is known
    lows = [n for n, f in seen.items() if not f]
    highs = [n for n, f in seen.items() if f]
    floor, ceil = max(lows, default=0), min(highs, default=top)
    if lows and highs and floor >= ceil:
        raise ValueError(f"known decisions do not rise with charge: no fire at {floor * grid:g} fC, "
                         f"a fire at {ceil * grid:g} fC")
    centre = min(max(round(estimate_fc / grid), floor), ceil)
    lo = max(centre - span // 2, floor)
    hi = min(lo + span, ceil)
    width = hi - lo

    # widen until it holds the threshold
    while lo > 0 and test(lo):
        hi, width = lo, 2 * width
        lo = max(lo - width, floor)
    if lo == 0 and test(0):
        return Threshold(0.0, 0.0, 0.0, "fires at rest")
    while hi < top and not test(hi):
        lo, width = hi, 2 * width
        hi = min(hi + width, ceil)
    if hi == top and not test(top):
        return Threshold(qmax, qmax, qmax, "no fire at qmax")

    while hi - lo > 1:
        mid = (lo + hi) // 2
        if test(mid):
            hi = mid
        else:
            lo = mid
    return Threshold(0.5 * (lo + hi) * grid, lo * grid, hi * grid)


def last_code_from(fires_at_target: Callable[[int], bool], guess: int, codes: int = CODES) -> int:
    """last_code_below's answer, searched from GUESS (the predicted last code that fires at the
    target) outward in steps that double, then by halving. A right guess costs two runs."""
    if codes < 1:
        raise ValueError("the code search needs at least one code")
    seen: dict[int, bool] = {}

    def test(c: int) -> bool:
        if c not in seen:
            seen[c] = bool(fires_at_target(c))
        return seen[c]

    start = min(max(guess, 0), codes - 1)
    if test(start):
        lo, step = start, 1
        while lo + step < codes and test(lo + step):
            lo, step = lo + step, 2 * step
        hi = min(lo + step, codes)
    else:
        hi, step = start, 1
        while hi - step >= 0 and not test(hi - step):
            hi, step = hi - step, 2 * step
        lo = max(hi - step, -1)
    return halve(test, lo, hi)


def charge_at_peak(peak_mv: float, peaks: dict[float, float]) -> float:
    """The charge whose CSA peak is PEAK_MV, on the line through two (charge fC, peak mV) points."""
    if len(peaks) != 2:
        raise ValueError(f"need two peaks, got {len(peaks)}")
    (q1, p1), (q2, p2) = sorted(peaks.items())
    if not (q2 > q1 and p2 > p1):
        raise ValueError(f"the peak does not rise with charge: {p1:g} mV at {q1:g} fC, {p2:g} mV at {q2:g} fC")
    return q1 + (peak_mv - p1) * (q2 - q1) / (p2 - p1)


def code_estimate(nominal: int, threshold_fc: float, vth_mv: dict[int, float],
                  slope_mv_per_fc: float) -> Callable[[int], float]:
    """Threshold of any code from the one at NOMINAL: the DAC's threshold voltage (VTOP - VTHR)
    moves it by its change over the CSA's slope. Voltages of codes not in VTH_MV are interpolated
    between, or extended from, the two nearest codes that are."""
    if not slope_mv_per_fc > 0:
        raise ValueError(f"the CSA slope at threshold must be positive, got {slope_mv_per_fc}")
    if nominal not in vth_mv or len(vth_mv) < 2:
        raise ValueError("need the DAC's voltage at the nominal code and at one more code")
    known = sorted(vth_mv)

    def vth(code: int) -> float:
        if code in vth_mv:
            return vth_mv[code]
        above = [c for c in known if c > code]
        below = [c for c in known if c < code]
        if below and above:
            a, b = below[-1], above[0]
        elif above:
            a, b = above[0], above[1]
        else:
            a, b = below[-2], below[-1]
        return vth_mv[a] + (vth_mv[b] - vth_mv[a]) * (code - a) / (b - a)

    return lambda code: threshold_fc + (vth(code) - vth_mv[nominal]) / slope_mv_per_fc


def predict_last_code(estimate: Callable[[int], float], target: float = TARGET_FC, codes: int = CODES) -> int:
    """The largest code whose estimated threshold is below the target; -1 if none."""
    return max((c for c in range(codes) if estimate(c) < target), default=-1)


def fire_decision(hmax: float, hit_end: float, out_rest: float, out_low: float, out_end: float,
                  vdd: float) -> bool | None:
    """A shot's answer: True if HIT rose through half the supply; False if not and the shot has
    settled (HIT low at the end, OUT back at least half way from its lowest point to its rest);
    None if a late pulse is still possible, so that the shot is rerun over a longer window."""
    values = (hmax, hit_end, out_rest, out_low, out_end, vdd)
    if not all(math.isfinite(v) for v in values) or not vdd > 0:
        raise TrimError(f"a shot's figures are not all numbers: {values}")
    if hmax > 0.5 * vdd:
        return True
    if hit_end > 0.1 * vdd or out_rest - out_end > 0.5 * (out_rest - out_low):
        return None
    return False


def choose_code(thresholds: dict[int, float], target: float = TARGET_FC) -> int:
    """The code whose threshold is nearest the target; on a tie, the lower code."""
    if not thresholds:
        raise ValueError("no thresholds to choose from")
    return min(sorted(thresholds), key=lambda c: abs(thresholds[c] - target))


def half_span_fc(v0_mv: float, vnom_mv: float, v63_mv: float, slope_mv_per_fc: float) -> float:
    """The trim's least reach on either side of the nominal code, in fC: the DAC's threshold
    voltage steps down to code 0 and up to code 63, the smaller, over the CSA's transient slope
    at threshold (peak mV per fC). Measured in mV, the reach is not cut off where code 0 makes a
    channel fire at rest (DR-5: mV to fC through the transient slope at threshold)."""
    if not slope_mv_per_fc > 0:
        raise ValueError(f"the CSA slope at threshold must be positive, got {slope_mv_per_fc}")
    return min(vnom_mv - v0_mv, v63_mv - vnom_mv) / slope_mv_per_fc


def pulse_width_ns(pulses: list[tuple[float, float | None]]) -> float:
    """Width in ns of the one complete HIT pulse among PULSES, (start, end) pairs in seconds as
    knit.waves.pulses gives them. No pulse, more than one, or one without a falling edge raises."""
    if len(pulses) != 1:
        raise TrimError(f"expected exactly one HIT pulse, saw {len(pulses)}")
    start, end = pulses[0]
    if end is None:
        raise TrimError(f"the HIT pulse from {start:.4g} s has no falling edge in the transient")
    if not end > start:
        raise TrimError(f"the HIT pulse ends at {end:.4g} s, not after its start at {start:.4g} s")
    return (end - start) * 1e9


def tot_gain_ns(width_low_ns: float, width_high_ns: float) -> float:
    """ToT(40 fC) - ToT(10 fC), in ns; a larger charge that does not give a longer pulse raises."""
    gain = width_high_ns - width_low_ns
    if not gain > 0:
        raise TrimError(f"ToT does not rise with charge: {width_low_ns:.3f} ns at {GAIN_Q[0]:g} fC, "
                        f"{width_high_ns:.3f} ns at {GAIN_Q[1]:g} fC")
    return gain


def settled_mv(early_mv: float, late_mv: float, tolerance_mv: float, where: str = "") -> float:
    """LATE_MV, the mean over the last window, once it is within TOLERANCE_MV of EARLY_MV, the
    window before it; a value still moving, or not a number, raises."""
    if not (math.isfinite(early_mv) and math.isfinite(late_mv)):
        raise TrimError(f"VTOP - VTHR is not a number {where}: {early_mv} then {late_mv} mV")
    if abs(late_mv - early_mv) > tolerance_mv:
        raise TrimError(f"VTOP - VTHR has not settled {where}: {early_mv:.4f} then {late_mv:.4f} mV")
    return late_mv


# NGSPICE SESSION

@dataclass
class Shot:
    fires: bool
    peak_mv: float | None  # OUT's rest less its lowest point; None for a shot halted at the pulse
    rest_mv: float         # OUT - VTHR before the charge
    vth_mv: float          # VTOP - VTHR at t = 0


def signoff_env() -> tuple[Path, Path, Path, float]:
    """(run folder, header, netlist, vdd) that signoff gives a command; unset ones raise."""
    env = {k: os.environ.get(k) for k in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD")}
    missing = [k for k, v in env.items() if not v]
    if missing:
        raise TrimError(f"not run by signoff: {', '.join(missing)} unset")
    return (Path(env["SIGNOFF_DIR"]), Path(env["SIGNOFF_HEADER"]), Path(env["SIGNOFF_NETLIST"]),
            float(env["SIGNOFF_VDD"]))


def trim_tt() -> int:
    text = (ROOT / "benches" / "trim_tt.spice").read_text()
    m = re.search(r"^\.param\s+trim_tt\s*=\s*(\d+)\s*$", text, re.M)
    if not m:
        raise TrimError("benches/trim_tt.spice has no '.param trim_tt=<code>' line")
    code = int(m.group(1))
    if not 0 <= code < CODES:
        raise TrimError(f"TRIM_TT {code} is not a 6-bit code")
    return code


def deck(header: Path, netlist: Path, code: int, title: str = "KNIT trim bench: threshold search on one mismatch sample",
         extra: tuple[str, ...] = ()) -> str:
    """The bench: knit_frontend on the strip, a charge at 20 ns and the EXTRA lines, HIT loaded by
    a kit buffer."""
    # ngspice reads the kit's standard cells through $PDK_ROOT in benches/stdcells.spice
    kit = os.environ.get("PDK_ROOT")
    if not kit:
        raise TrimError("PDK_ROOT is not set")
    cells = Path(kit) / "ihp-sg13g2" / "libs.ref" / "sg13g2_stdcell" / "spice" / "sg13g2_stdcell.spice"
    inc = [header, netlist, ROOT / "benches" / "bench.spice", ROOT / "cells" / "knit_core.spice",
           ROOT / "cells" / "knit_frontend.spice"]
    for p in inc + [cells]:
        if not Path(p).is_file():
            raise TrimError(f"{p} is missing")
    # the drawn core comes in the netlist, extracted; its schematic level must not shadow it
    if re.search(r"^\.subckt\s+knit_core\s", Path(netlist).read_text(), re.I | re.M):
        inc.remove(ROOT / "cells" / "knit_core.spice")
    lines = [title]
    lines += [f".include {p}" for p in inc]
    # a row's `at = {lcomp = 0}` reaches a command as SIGNOFF_LCOMP; this .param comes after the bench's
    mode = os.environ.get("SIGNOFF_LCOMP")
    if mode is not None:
        if mode.strip() not in ("0", "1"):
            raise TrimError(f"SIGNOFF_LCOMP is {mode!r}, not 0 or 1")
        lines.append(f".param lcomp={mode.strip()}")
    lines += [
        f".param qin=0 code={code} was=-1",
        "XB in mid 0 vdda iref d0 d1 d2 d3 d4 d5 lcomp knit_bench code={code} was={was}",
        "XQ mid 0 knit_charge q={qin*1e-15} t0=20n",
        *extra,
        "XFE in in iref d0 d1 d2 d3 d4 d5 lcomp out hit vdda 0 knit_frontend",
        "XL hit vdda 0 knit_hitload",
        # at code 0 the channel fires at rest; the operating point finds that state from a first
        # guess with the hold clear, which a latch's other state (no DC solution) would hide
        ".nodeset v(xfe.xdisc.holdi)=0 v(xfe.xdisc.holdb)={vdd} v(xfe.xdisc.arm)=0 v(xfe.xdisc.armb)={vdd}",
        ".end",
    ]
    return "\n".join(lines) + "\n"


class Session:
    """One ngspice process in pipe mode: one mismatch sample for the whole search."""

    def __init__(self, folder: Path, deck_text: str, vdd: float, log_name: str = "trim"):
        self.vdd = vdd
        self.folder = folder
        self.runs = 0
        self.retries = 0
        self.reruns = 0
        folder.mkdir(parents=True, exist_ok=True)
        (folder / f"{log_name}.sp").write_text(deck_text)
        self.log = open(folder / f"{log_name}.log", "w")
        self.proc = subprocess.Popen(
            ["stdbuf", "-oL", "ngspice", "-p", f"{log_name}.sp"], cwd=folder,
            stdin=subprocess.PIPE, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True,
            bufsize=1)
        self.command("set num_threads=1")

    def command(self, *cmds: str) -> list[str]:
        tag = f"@@knit_done_{self.runs}"
        self.runs += 1
        for c in cmds + (f"echo {tag}",):
            self.proc.stdin.write(c + "\n")
        self.proc.stdin.flush()
        out = []
        while True:
            line = self.proc.stdout.readline()
            if line == "":
                raise TrimError("ngspice ended during the search; see the log")
            self.log.write(line)
            if line.strip() == tag:
                break
            out.append(line.rstrip("\n"))
        bad = [ln for ln in out if re.search(r"\b(Error|error:|Timestep too small|aborted)", ln)]
        if bad:
            raise TrimError(f"ngspice failed: {bad[:3]}")
        return out

    # transient settings, coarsest first: ngspice sometimes stops with 'timestep too small' at
    # a discriminator edge with the 1 ns step limit, and runs through with a finer one
    TRAN = ("tran 0.5n {stop} 0 1n", "tran 0.5n {stop} 0 0.5n", "tran 0.2n {stop} 0 0.2n")

    def transient(self, q_fc: float, code: int, measures: list[str], stop: str = "400n",
                  before: tuple[str, ...] = (), params: tuple[str, ...] = (),
                  settings: tuple[str, ...] = TRAN) -> list[str]:
        """A transient of q_fc at CODE; PARAMS go in before the reset, BEFORE after it (the reset
        clears breakpoints)."""
        last: Exception | None = None
        for tran in settings:
            try:
                return self.command(f"alterparam qin={q_fc:.6g}", f"alterparam code={code}", *params, "reset", *before,
                                    tran.format(stop=stop), *measures)
            except TrimError as exc:
                if "Timestep too small" not in str(exc):
                    raise
                last = exc
                self.retries += 1
        raise TrimError(f"{q_fc} fC at code {code}: every transient setting failed ({last})")

    @staticmethod
    def value(out: list[str], name: str) -> float:
        vals = [ln for ln in out if re.match(rf"^\s*{name}\s*=", ln)]
        if not vals:
            raise TrimError(f"ngspice printed no {name}")
        try:
            return float(vals[-1].split("=")[1].split()[0])
        except ValueError:
            raise TrimError(f"ngspice printed a garbled {name}: {vals[-1]!r}") from None

    # Near threshold HIT rises at most ~130 ns after the charge starts (1e-5 fC over threshold,
    # samples 1, 4 and 7 at tt), so a shot stops at 250 ns. One that has not settled by then is
    # rerun over the 400 ns that fires() takes.
    SHOT_STOP = "250n"
    LONG_STOP = "400n"

    def shot(self, q_fc: float, code: int, whole: bool = False) -> Shot:
        """One charge at CODE: whether HIT fires, OUT's rest and the DAC's voltage at t = 0, and with
        WHOLE, OUT's peak. Without it the transient halts once HIT is high, because that decides it."""
        names = ("hmax", "hend", "orest", "trest", "olow", "oend", "vthmv")
        halt = () if whole else (f"stop when v(hit) > {0.7 * self.vdd:.6g}",)
        for stop in (self.SHOT_STOP, self.LONG_STOP):
            out = self.transient(q_fc, code, [
                "meas tran hmax max v(hit)",
                "meas tran orest find v(out) at=19n",
                "meas tran trest find v(xfe.vthr) at=19n",
                "meas tran olow min v(out) from=20n",
                "let hend = v(hit)[length(v(hit)) - 1]",
                "let oend = v(out)[length(v(out)) - 1]",
                "let vthmv = (v(xfe.vtop)[0] - v(xfe.vthr)[0]) * 1e3",
                *(f"print {n}" for n in names)], stop=stop, before=halt)
            v = {n: self.value(out, n) for n in names}
            halted = any("condition met" in ln for ln in out)
            if any("simulation interrupted" in ln for ln in out) and not halted:
                raise TrimError(f"the transient of {q_fc:g} fC at code {code} stopped early; see the log")
            fired = fire_decision(v["hmax"], v["hend"], v["orest"], v["olow"], v["oend"], self.vdd)
            if halted and not fired:
                raise TrimError(f"the transient of {q_fc:g} fC at code {code} halted with HIT at {v['hmax']:.4g} V")
            if stop == self.LONG_STOP:
                fired = v["hmax"] > 0.5 * self.vdd
            if fired is not None:
                break
            self.reruns += 1
        peak = None if halted else (v["orest"] - v["olow"]) * 1e3
        return Shot(fired, peak, (v["orest"] - v["trest"]) * 1e3, v["vthmv"])

    def fires(self, q_fc: float, code: int) -> bool:
        """Does q_fc at CODE give a HIT pulse (HIT above half the supply at any time in 400 ns)?"""
        out = self.transient(q_fc, code, ["meas tran hmax max v(hit)", "print hmax"], stop=self.LONG_STOP)
        return self.value(out, "hmax") > 0.5 * self.vdd

    def tot_ns(self, q_fc: float, code: int, settings: tuple[str, ...] = TRAN) -> float:
        """HIT's pulse width for q_fc at CODE, from v(hit) written by wrdata. The transient runs
        300 ns + q/(30 nA) past the charge at 20 ns, because a sample with a weak discharge
        outlasts 100 ns + q/(30 nA) at 10 fC."""
        name = f"tot_{q_fc:g}fc.dat"
        record = self.folder / name
        record.unlink(missing_ok=True)
        stop = 20e-9 + 300e-9 + q_fc * 1e-15 / 30e-9
        self.transient(q_fc, code, ["set wr_singlescale", "set wr_vecnames", f"wrdata {name} v(hit)"],
                       stop=f"{stop * 1e9:.0f}n", settings=settings)
        cols = waves.read_wrdata(record)
        t = cols[next(iter(cols))]
        hit = waves.column_any(cols, "v(hit)", "hit")
        return pulse_width_ns(waves.pulses(t, hit, 0.3 * self.vdd, 0.7 * self.vdd))

    def threshold_mv(self, code: int) -> float:
        """VTOP - VTHR at rest (operating point), mV: the DAC's threshold voltage."""
        out = self.command(f"alterparam code={code}", "reset", "op",
                           "let vthmv = (v(xfe.vtop) - v(xfe.vthr))*1e3", "print vthmv")
        return self.value(out, "vthmv")

    # The DAC's top settles through the shunt loop in ~1 us (1 %), so the code steps at 20 ns and
    # VTOP - VTHR is read over the last two 0.5 us of 3 us. The channel is at rest or holds HIT,
    # so steps of up to 10 ns serve.
    STEP_TRAN = ("tran 2n {stop} 0 10n", "tran 1n {stop} 0 2n")
    STEP_STOP = 3e-6
    STEP_WINDOW = 0.5e-6
    STEP_SETTLED_MV = 0.01

    def stepped_threshold_mv(self, code: int, start: int) -> float:
        """VTOP - VTHR, mV, once the pins have stepped from code START, whose operating point the
        transient starts from, to CODE: the state that a chip loading a new code reaches. A code
        under the rest fires the channel, which an operating point solves poorly."""
        stop, win = self.STEP_STOP, self.STEP_WINDOW
        out = self.transient(0.0, code, [
            "let vdac = v(xfe.vtop) - v(xfe.vthr)",
            f"meas tran vlate avg vdac from={stop - win:g} to={stop:g}",
            f"meas tran vearly avg vdac from={stop - 2 * win:g} to={stop - win:g}",
            "print vlate vearly"], stop=f"{stop * 1e9:.0f}n",
            params=(f"alterparam was={start}",), settings=self.STEP_TRAN)
        self.command("alterparam was=-1")
        return settled_mv(self.value(out, "vearly") * 1e3, self.value(out, "vlate") * 1e3,
                          self.STEP_SETTLED_MV, f"{stop * 1e6:g} us after the step from code {start} to {code}")

    def close(self) -> None:
        try:
            self.proc.stdin.write("quit\n")
            self.proc.stdin.flush()
            self.proc.wait(timeout=60)
        finally:
            self.log.close()


def threshold_at(s: Session, code: int, cache: dict[int, Threshold]) -> Threshold:
    if code not in cache:
        cache[code] = bisect_threshold(lambda q: s.fires(q, code))
    return cache[code]


SLOPE_Q = (1.5, 2.5)   # fC: the CSA's slope at threshold from the peaks at these charges


def nearest_code(s: Session, cache: dict[int, Threshold]) -> tuple[int, dict[int, float]]:
    """The code search: the last code that fires at the target and the next one, their
    thresholds by bisection, and the one nearer the target."""
    c_lo = last_code_below(lambda c: s.fires(TARGET_FC, c))
    thr = {c: threshold_at(s, c, cache).fc for c in (c_lo, c_lo + 1) if 0 <= c < CODES}
    return choose_code(thr), thr


def search(s: Session, nominal: int) -> dict[str, float]:
    decisions: dict[int, dict[float, bool]] = {}
    vth_seen: dict[int, float] = {}

    def shot(q: float, code: int, whole: bool = False) -> Shot:
        result = s.shot(q, code, whole)
        decisions.setdefault(code, {})[q] = result.fires
        vth_seen.setdefault(code, result.vth_mv)
        return result

    def fires(q: float, code: int) -> bool:
        known = decisions.get(code, {})
        return known[q] if q in known else shot(q, code).fires

    # SLOPE AND DAC AT TRIM_TT
    low, high = (shot(q, nominal, whole=True) for q in SLOPE_Q)
    p_lo, p_hi = low.peak_mv, high.peak_mv
    slope = (p_hi - p_lo) / (SLOPE_Q[1] - SLOPE_Q[0])
    # the ends from a step of the pins, as a chip loads a code: code 0 fires most channels at rest
    vth = {nominal: s.threshold_mv(nominal)}
    vth.update({c: s.stepped_threshold_mv(c, nominal) for c in (0, CODES - 1)})

    # UNTRIMMED THRESHOLD
    # The estimate is the charge whose peak reaches VTHR; the discriminator's own offset is not in it.
    cache: dict[int, Threshold] = {}
    rest_estimate = charge_at_peak(low.rest_mv, {SLOPE_Q[0]: p_lo, SLOPE_Q[1]: p_hi})
    cache[nominal] = locate_threshold(lambda q: fires(q, nominal), rest_estimate, decisions[nominal],
                                      span=SPAN_NOMINAL)
    t_nom = cache[nominal]

    # CODE SEARCH FROM THE PREDICTED CODE
    estimate = code_estimate(nominal, t_nom.fc, {**vth_seen, **vth}, slope)
    guess = predict_last_code(estimate)
    c_lo = last_code_from(lambda c: fires(TARGET_FC, c), guess)
    # each estimate starts from the nearest code already measured
    for c in (c_lo, c_lo + 1):
        if 0 <= c < CODES and c not in cache:
            anchor = min((a for a in cache if not cache[a].bracket), key=lambda a: abs(a - c), default=nominal)
            near = code_estimate(anchor, cache[anchor].fc, {**vth_seen, **vth}, slope)
            cache[c] = locate_threshold(lambda q, code=c: fires(q, code), near(c), decisions.get(c),
                                        span=SPAN_CODE)
    thr = {c: cache[c].fc for c in (c_lo, c_lo + 1) if 0 <= c < CODES}
    chosen = choose_code(thr)

    tot_lo, tot_hi = (s.tot_ns(q, chosen) for q in GAIN_Q)
    gain = tot_gain_ns(tot_lo, tot_hi)
    for c in sorted(cache):
        t = cache[c]
        note = f" ({t.bracket})" if t.bracket else ""
        print(f"  code {c:2d}: threshold {t.fc:.3f} fC, bracket {t.low:.3f}..{t.high:.3f}{note}")
    print(f"  DAC threshold VTOP - VTHR: code 0 {vth[0]:.3f} mV, code {nominal} {vth[nominal]:.3f} mV, "
          f"code 63 {vth[CODES - 1]:.3f} mV; CSA slope at threshold {slope:.3f} mV/fC "
          f"(peaks {p_lo:.3f} and {p_hi:.3f} mV at {SLOPE_Q[0]} and {SLOPE_Q[1]} fC)")
    print(f"  estimates: {rest_estimate:.3f} fC at code {nominal} from OUT's rest; code {guess} as the "
          f"last to fire at {TARGET_FC:g} fC, found {c_lo}")
    print(f"  ToT at code {chosen}: {tot_lo:.3f} ns at {GAIN_Q[0]:g} fC, {tot_hi:.3f} ns at "
          f"{GAIN_Q[1]:g} fC, gain {gain:.3f} ns")
    shots = sum(len(d) for d in decisions.values())
    print(f"  nominal code {nominal}, chosen code {chosen}, {shots} shots ({s.reruns} rerun to "
          f"{s.LONG_STOP}s), {s.runs} ngspice commands, {s.retries} transients rerun with a finer step")
    return {
        "dev_fc": abs(thr[chosen] - TARGET_FC),
        "untrimmed_fc": t_nom.fc,
        "half_span_fc": half_span_fc(vth[0], vth[nominal], vth[CODES - 1], slope),
        "chosen_code": chosen,
        "nominal_code": nominal,
        "code_from_nominal": abs(chosen - nominal),
        "trimmed_fc": thr[chosen],
        "slope_mv_per_fc": slope,
        "vth_code0_mv": vth[0],
        "tot_gain_ns": gain,
    }


def main(argv: list[str] | None = None) -> int:
    ap = argparse.ArgumentParser(description="KNIT trim search on one mismatch sample")
    ap.add_argument("--nominal", action="store_true",
                    help="typical corner, no mismatch: find the code nearest 2 fC (for TRIM_TT)")
    args = ap.parse_args(argv)
    try:
        if args.nominal:
            folder = ROOT / "build" / "trim_nominal"
            folder.mkdir(parents=True, exist_ok=True)
            from knit import spice
            header = folder / "header.spice"
            models = spice.models_dir()
            header.write_text("\n".join([
                "* typical corner, no mismatch",
                f".lib {models / 'cornerMOSlv.lib'} mos_tt",
                f".lib {models / 'cornerRES.lib'} res_typ",
                f".lib {models / 'cornerCAP.lib'} cap_typ",
                ".option method=gear reltol=1e-4 rshunt=1e12", ".temp 27", ".param vdd=1.2", ".param vddd=1.2", ""]))
            # the drawn core as extracted (make extract), the other blocks as schematics
            core = ROOT / "build" / "extracted" / "knit_core.spice"
            if not core.is_file():
                raise TrimError(f"{core} is missing: run `make extract` first")
            netlist = folder / "cells.spice"
            netlist.write_text(core.read_text() + "".join((ROOT / "cells" / f"{c}.spice").read_text()
                                                          for c in ("knit_disc", "knit_trimdac", "knit_bias")))
            (folder / ".spiceinit").write_text(spice.spiceinit_text())
            vdd = 1.2
        else:
            folder, header, netlist, vdd = signoff_env()
        nominal = trim_tt()
        s = Session(folder, deck(header, netlist, nominal), vdd)
        try:
            if args.nominal:
                chosen, thr = nearest_code(s, {})
                for c, v in sorted(thr.items()):
                    print(f"  code {c}: threshold {v:.3f} fC")
                print(f"trim_tt = {chosen}")
                return 0
            figs = search(s, nominal)
        finally:
            s.close()
    except (TrimError, OSError, ValueError) as exc:
        print(f"knit.trim: {exc}", file=sys.stderr)
        return 1
    for k, v in figs.items():
        print(f"{k} = {v:.6g}" if isinstance(v, float) else f"{k} = {v}")
    return 0


if __name__ == "__main__":
    raise SystemExit(main())
