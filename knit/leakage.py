"""The leakage bench: ToT and threshold with the strip's leakage against none, LCOMP high (signoff command)."""
from __future__ import annotations

import sys

from knit.trim import QMAX_FC, Session, TrimError, deck, locate_threshold, signoff_env, trim_tt

LEAK_NA = 20.0
CHARGES = (10.0, 40.0)
FULL_FC = 50.0
THRESHOLD_GUESS_FC = 2.0
THRESHOLD_SPAN = 2   # grid steps about the estimate; the search widens on its own when it misses
THRESHOLD_STEPS = 8  # 8 fC / 2^8: a 0.031 fC grid, an eighth of the 0.25 fC bar
# ToT is read to ~0.1 ns from the pulse's edges against a 10 ns bar, so 2 ns steps serve
TOT_TRAN = ("tran 1n {stop} 0 2n", "tran 0.5n {stop} 0 1n", "tran 0.5n {stop} 0 0.5n")

# LCOMP LOW'S CROSSING
# The loop's own sink at zero leakage is the current that, injected with LCOMP low, puts OUT's rest
# on VTOP. It is found by secant steps on operating points, from +-SPAN_NA, to within TOL_NA.
SPAN_NA = 10.0
TOL_NA = 0.02
STEPS = 12


class LeakageError(RuntimeError):
    pass


def shift_pct(with_leak_ns: float, without_ns: float, full_ns: float) -> float:
    """|ToT with leakage - ToT without| as % of ToT(50 fC) without."""
    if not full_ns > 0:
        raise LeakageError(f"ToT at {FULL_FC:g} fC must be positive, not {full_ns}")
    return abs(with_leak_ns - without_ns) / full_ns * 100


def full_tot(tot_low: float, tot_high: float, low: float = CHARGES[0], high: float = CHARGES[1],
             full: float = FULL_FC) -> float:
    """ToT at FULL fC on the line through the two measured charges (the INL is a few 0.1 %, which
    moves a 1 % bar by a few 0.001 %)."""
    if not (high > low and tot_high > tot_low > 0):
        raise LeakageError(f"ToT must rise with charge: {tot_low} ns at {low} fC, {tot_high} ns at {high} fC")
    return tot_high + (tot_high - tot_low) * (full - high) / (high - low)


def tots(s: Session, code: int) -> dict[float, float]:
    return {q: s.tot_ns(q, code, settings=TOT_TRAN) for q in CHARGES}


def threshold_fc(s: Session, code: int, estimate: float) -> float:
    grid = QMAX_FC / 2 ** THRESHOLD_STEPS
    thr = locate_threshold(lambda q: s.shot(q, code).fires, round(estimate / grid) * grid, span=THRESHOLD_SPAN,
                           steps=THRESHOLD_STEPS)
    if thr.bracket:
        raise LeakageError(f"the threshold at code {code} is not bracketed: {thr.bracket}")
    return thr.fc


def secant_root(f, a: float, b: float, tol: float = TOL_NA, steps: int = STEPS) -> float:
    """A root of F between A and B, where F changes sign, by the Illinois form of regula falsi."""
    fa, fb = f(a), f(b)
    if fa * fb > 0:
        raise LeakageError(f"OUT - VTOP has one sign from {a:g} to {b:g} nA: the crossing is outside")
    side = 0
    for _ in range(steps):
        c = b - fb * (b - a) / (fb - fa)
        fc = f(c)
        if abs(b - a) < tol or fc == 0:
            return c
        if fc * fb < 0:
            a, fa = b, fb
            if side == -1:
                fa /= 2
            side = -1
        else:
            if side == 1:
                fa /= 2
            side = 1
        b, fb = c, fc
    if abs(b - a) >= 2 * tol:
        raise LeakageError(f"the crossing is not found to {tol:g} nA in {steps} steps")
    return b


def sink_na(s: Session) -> float:
    """The loop's sink at zero leakage, from LCOMP low's crossing (positive: the loop adds to M2)."""
    def offset(i_na: float) -> float:
        out = s.command(f"alterparam il={i_na:.6g}n", "reset", "op", "let off = v(out) - v(xfe.vtop)", "print off")
        return s.value(out, "off")

    s.command("alterparam lcomp=0")
    try:
        crossing = secant_root(offset, -SPAN_NA, SPAN_NA)
    finally:
        s.command("alterparam lcomp=1", "alterparam il=0", "reset")
    return -crossing


def main() -> int:
    try:
        folder, header, netlist, vdd = signoff_env()
        code = trim_tt()
        text = deck(header, netlist, code, title="KNIT leakage bench: ToT and threshold with strip leakage",
                    extra=(".param il=0", "IL 0 mid dc {il}"))
        s = Session(folder, text, vdd, log_name="leakage")
        try:
            base = tots(s, code)
            base_thr = threshold_fc(s, code, THRESHOLD_GUESS_FC)
            s.command(f"alterparam il={LEAK_NA:g}n")
            leak = tots(s, code)
            leak_thr = threshold_fc(s, code, base_thr)
            s.command("alterparam il=0")
            sink = sink_na(s)
        finally:
            s.close()
    except (LeakageError, TrimError, OSError, ValueError) as exc:
        print(f"knit.leakage: {exc}", file=sys.stderr)
        return 1
    try:
        full = full_tot(base[CHARGES[0]], base[CHARGES[1]])
    except LeakageError as exc:
        print(f"knit.leakage: {exc}", file=sys.stderr)
        return 1
    shifts = {q: shift_pct(leak[q], base[q], full) for q in CHARGES}
    for q in CHARGES:
        print(f"  {q:g} fC: ToT {base[q]:.2f} ns at 0 nA, {leak[q]:.2f} ns at {LEAK_NA:g} nA, "
              f"{shifts[q]:.3f} % of ToT({FULL_FC:g} fC) = {full:.2f} ns (on the 10-40 fC line)")
    print(f"  threshold {base_thr:.3f} fC at 0 nA, {leak_thr:.3f} fC at {LEAK_NA:g} nA")
    print(f"  the loop's sink at 0 nA {sink:+.2f} nA (LCOMP low's current for OUT on VTOP)")
    print(f"tot_shift_pct = {max(shifts.values()):.6g}")
    print(f"tot_shift_10_pct = {shifts[10.0]:.6g}")
    print(f"tot_shift_40_pct = {shifts[40.0]:.6g}")
    print(f"threshold_shift_fc = {abs(leak_thr - base_thr):.6g}")
    print(f"sink_trim_na = {sink:.6g}")
    return 0


if __name__ == "__main__":
    raise SystemExit(main())
