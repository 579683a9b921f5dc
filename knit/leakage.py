"""The leakage bench: ToT and threshold with the strip's leakage against none, LCOMP high (signoff command)."""
from __future__ import annotations

import sys

from knit import waves
from knit.trim import Session, TrimError, deck, locate_threshold, signoff_env, trim_tt

LEAK_NA = 20.0
CHARGES = (10.0, 40.0)
FULL_FC = 50.0
THRESHOLD_GUESS_FC = 2.0

# LCOMP LOW'S CROSSING
# The loop's own sink at zero leakage is the current that, injected with LCOMP low, puts OUT's rest
# on VTOP. The sweep spans the share's 50 nA both ways.
SWEEP_NA = (-25.0, 25.0, 0.5)


class LeakageError(RuntimeError):
    pass


def shift_pct(with_leak_ns: float, without_ns: float, full_ns: float) -> float:
    """|ToT with leakage - ToT without| as % of ToT(50 fC) without."""
    if not full_ns > 0:
        raise LeakageError(f"ToT at {FULL_FC:g} fC must be positive, not {full_ns}")
    return abs(with_leak_ns - without_ns) / full_ns * 100


def zero_crossing(x: list[float], y: list[float]) -> float:
    """The one X at which Y crosses zero, interpolated; none or several raise."""
    if len(x) != len(y) or len(x) < 2:
        raise LeakageError("the sweep needs two equal-length vectors of at least two points")
    found = []
    for k in range(1, len(x)):
        a, b = y[k - 1], y[k]
        if a == 0:
            found.append(x[k - 1])
        elif a * b < 0:
            found.append(x[k - 1] + (x[k] - x[k - 1]) * a / (a - b))
    if y[-1] == 0:
        found.append(x[-1])
    if len(found) != 1:
        raise LeakageError(f"OUT - VTOP crosses zero {len(found)} times over the sweep")
    return found[0]


def tots(s: Session, code: int, charges: tuple[float, ...]) -> dict[float, float]:
    return {q: s.tot_ns(q, code) for q in charges}


def threshold_fc(s: Session, code: int) -> float:
    thr = locate_threshold(lambda q: s.fires(q, code), THRESHOLD_GUESS_FC)
    if thr.bracket:
        raise LeakageError(f"the threshold at code {code} is not bracketed: {thr.bracket}")
    return thr.fc


def sink_na(s: Session) -> float:
    """The loop's sink at zero leakage, from LCOMP low's crossing (positive: the loop adds to M2)."""
    lo, hi, step = SWEEP_NA
    name = "sink_sweep.dat"
    (s.folder / name).unlink(missing_ok=True)
    s.command("alterparam lcomp=0", "alterparam il=0", "reset", f"dc IL {lo}n {hi}n {step}n",
              "set wr_singlescale", "set wr_vecnames", f"wrdata {name} v(out)-v(xfe.vtop)",
              "alterparam lcomp=1", "reset")
    cols = waves.read_wrdata(s.folder / name)
    names = list(cols)
    if len(names) < 2:
        raise LeakageError(f"{name} holds no OUT - VTOP column")
    current = [v * 1e9 for v in cols[names[0]]]
    return -zero_crossing(current, cols[names[1]])


def main() -> int:
    try:
        folder, header, netlist, vdd = signoff_env()
        code = trim_tt()
        text = deck(header, netlist, code, title="KNIT leakage bench: ToT and threshold with strip leakage",
                    extra=(".param il=0", "IL 0 mid dc {il}"))
        s = Session(folder, text, vdd, log_name="leakage")
        try:
            base = tots(s, code, CHARGES + (FULL_FC,))
            base_thr = threshold_fc(s, code)
            s.command(f"alterparam il={LEAK_NA:g}n")
            leak = tots(s, code, CHARGES)
            leak_thr = threshold_fc(s, code)
            s.command("alterparam il=0")
            sink = sink_na(s)
        finally:
            s.close()
    except (LeakageError, TrimError, OSError, ValueError) as exc:
        print(f"knit.leakage: {exc}", file=sys.stderr)
        return 1
    shifts = {q: shift_pct(leak[q], base[q], base[FULL_FC]) for q in CHARGES}
    for q in CHARGES:
        print(f"  {q:g} fC: ToT {base[q]:.2f} ns at 0 nA, {leak[q]:.2f} ns at {LEAK_NA:g} nA, "
              f"{shifts[q]:.3f} % of ToT({FULL_FC:g} fC) = {base[FULL_FC]:.2f} ns")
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
