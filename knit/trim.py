"""The trim bench: the threshold before and after trim on one mismatch sample (signoff command)."""
from __future__ import annotations

import argparse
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
    lo, hi = -1, codes  # invariant: fires(lo) (or lo = -1), not fires(hi) (or hi = codes)
    while hi - lo > 1:
        mid = (lo + hi) // 2
        if fires_at_target(mid):
            lo = mid
        else:
            hi = mid
    return lo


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


# NGSPICE SESSION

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


def deck(header: Path, netlist: Path, code: int) -> str:
    """The bench: knit_frontend on the strip, a charge at 20 ns, HIT loaded by a kit buffer."""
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
    lines = ["KNIT trim bench: threshold search on one mismatch sample"]
    lines += [f".include {p}" for p in inc]
    lines += [
        f".param qin=0 code={code}",
        "XB in mid 0 vdda iref d0 d1 d2 d3 d4 d5 knit_bench code={code}",
        "XQ mid 0 knit_charge q={qin*1e-15} t0=20n",
        "XFE in in iref d0 d1 d2 d3 d4 d5 out hit vdda 0 knit_frontend",
        "XL hit vdda 0 knit_hitload",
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

    def transient(self, q_fc: float, code: int, measures: list[str], stop: str = "400n") -> list[str]:
        last: Exception | None = None
        for tran in self.TRAN:
            try:
                return self.command(f"alterparam qin={q_fc:.6g}", f"alterparam code={code}", "reset",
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

    def fires(self, q_fc: float, code: int) -> bool:
        """Does q_fc at CODE give a HIT pulse (HIT above half the supply at any time)?"""
        out = self.transient(q_fc, code, ["meas tran hmax max v(hit)", "print hmax"])
        return self.value(out, "hmax") > 0.5 * self.vdd

    def peak_mv(self, q_fc: float, code: int) -> float:
        """The CSA's excursion below its rest (value just before the charge at 20 ns), mV."""
        out = self.transient(q_fc, code, ["meas tran orest find v(out) at=19n",
                                          "meas tran olow min v(out) from=20n to=400n",
                                          "print orest", "print olow"])
        return (self.value(out, "orest") - self.value(out, "olow")) * 1e3

    def tot_ns(self, q_fc: float, code: int) -> float:
        """HIT's pulse width for q_fc at CODE, from v(hit) written by wrdata. The transient runs
        300 ns + q/(30 nA) past the charge at 20 ns, because a sample with a weak discharge
        outlasts 100 ns + q/(30 nA) at 10 fC."""
        name = f"tot_{q_fc:g}fc.dat"
        record = self.folder / name
        record.unlink(missing_ok=True)
        stop = 20e-9 + 300e-9 + q_fc * 1e-15 / 30e-9
        self.transient(q_fc, code, ["set wr_singlescale", "set wr_vecnames", f"wrdata {name} v(hit)"],
                       stop=f"{stop * 1e9:.0f}n")
        cols = waves.read_wrdata(record)
        t = cols[next(iter(cols))]
        hit = waves.column_any(cols, "v(hit)", "hit")
        return pulse_width_ns(waves.pulses(t, hit, 0.3 * self.vdd, 0.7 * self.vdd))

    def threshold_mv(self, code: int) -> float:
        """VTOP - VTHR at rest (operating point), mV: the DAC's threshold voltage."""
        out = self.command(f"alterparam code={code}", "reset", "op",
                           "let vthmv = (v(xfe.vtop) - v(xfe.vthr))*1e3", "print vthmv")
        return self.value(out, "vthmv")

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
    cache: dict[int, Threshold] = {}
    t_nom = threshold_at(s, nominal, cache)
    chosen, thr = nearest_code(s, cache)
    vth = {c: s.threshold_mv(c) for c in (0, nominal, CODES - 1)}
    p_lo, p_hi = (s.peak_mv(q, nominal) for q in SLOPE_Q)
    slope = (p_hi - p_lo) / (SLOPE_Q[1] - SLOPE_Q[0])
    tot_lo, tot_hi = (s.tot_ns(q, chosen) for q in GAIN_Q)
    gain = tot_gain_ns(tot_lo, tot_hi)
    for c in sorted(cache):
        t = cache[c]
        note = f" ({t.bracket})" if t.bracket else ""
        print(f"  code {c:2d}: threshold {t.fc:.3f} fC, bracket {t.low:.3f}..{t.high:.3f}{note}")
    print(f"  DAC threshold VREST - VTHR: code 0 {vth[0]:.3f} mV, code {nominal} {vth[nominal]:.3f} mV, "
          f"code 63 {vth[CODES - 1]:.3f} mV; CSA slope at threshold {slope:.3f} mV/fC "
          f"(peaks {p_lo:.3f} and {p_hi:.3f} mV at {SLOPE_Q[0]} and {SLOPE_Q[1]} fC)")
    print(f"  ToT at code {chosen}: {tot_lo:.3f} ns at {GAIN_Q[0]:g} fC, {tot_hi:.3f} ns at "
          f"{GAIN_Q[1]:g} fC, gain {gain:.3f} ns")
    print(f"  nominal code {nominal}, chosen code {chosen}, {s.runs} ngspice commands, "
          f"{s.retries} transients rerun with a finer step")
    return {
        "dev_fc": abs(thr[chosen] - TARGET_FC),
        "untrimmed_fc": t_nom.fc,
        "half_span_fc": half_span_fc(vth[0], vth[nominal], vth[CODES - 1], slope),
        "chosen_code": chosen,
        "nominal_code": nominal,
        "code_from_nominal": abs(chosen - nominal),
        "trimmed_fc": thr[chosen],
        "slope_mv_per_fc": slope,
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
                ".option method=gear reltol=1e-4", ".temp 27", ".param vdd=1.2", ".param vddd=1.2", ""]))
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
