"""The threshold bench: the threshold at TRIM_TT and OUT's rest from VTOP, no mismatch (signoff command)."""
from __future__ import annotations

import sys

from knit.trim import Session, TrimError, bisect_threshold, deck, signoff_env, trim_tt


def rest_offset_mv(out_v: float, top_v: float) -> float:
    """|OUT - VTOP| at rest, in mV."""
    return abs(out_v - top_v) * 1e3


def main() -> int:
    try:
        folder, header, netlist, vdd = signoff_env()
        code = trim_tt()
        s = Session(folder, deck(header, netlist, code), vdd, log_name="threshold")
        try:
            out = s.command(f"alterparam code={code}", "alterparam qin=0", "reset", "op",
                            "let vout = v(out)", "let vtop = v(xfe.vtop)", "print vout", "print vtop")
            vout, vtop = s.value(out, "vout"), s.value(out, "vtop")
            thr = bisect_threshold(lambda q: s.fires(q, code))
        finally:
            s.close()
        if thr.bracket:
            raise TrimError(f"the threshold at code {code} is not bracketed: {thr.bracket}")
    except (TrimError, OSError, ValueError) as exc:
        print(f"knit.threshold: {exc}", file=sys.stderr)
        return 1
    print(f"  code {code}: threshold {thr.fc:.3f} fC, bracket {thr.low:.3f}..{thr.high:.3f}; "
          f"OUT at rest {vout:.5f} V, VTOP {vtop:.5f} V, OUT - VTOP {(vout - vtop) * 1e3:+.3f} mV")
    print(f"threshold_fc = {thr.fc:.6g}")
    print(f"rest_offset_mv = {rest_offset_mv(vout, vtop):.6g}")
    return 0


if __name__ == "__main__":
    raise SystemExit(main())
