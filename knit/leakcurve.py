"""ToT and threshold at TRIM_TT against strip leakage at tt, LCOMP high and low (make leakcurve)."""
from __future__ import annotations

import argparse
import csv
import math
import re
import sys
import time
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

from knit import spice, waves
from knit.jitter import CELLS, SCHEMATIC_CORE, header, stamp
from knit.leakage import CHARGES, LeakageError, threshold_fc
from knit.trim import ROOT, Session, TrimError, deck, pulse_width_ns, trim_tt

LEAKS_NA = (0.0, 5.0, 10.0, 15.0, 20.0, 30.0, 40.0, 50.0, 60.0)
MODES = (1, 0)          # LCOMP high, then low
VDD = 1.2
HELD = "held"
FAILED = "failed"
FIELDS = ("lcomp", "leak_na", "rest_mv", "tot_10_ns", "tot_40_ns", "threshold_fc", "note")
REST_STOP = "400n"
# A pulse still high at the end of the ToT run is run again over HELD_STOP, and called held only
# if HIT stays high over the last HELD_SPAN of it. The longest ToT at 40 fC is under 1 us.
HELD_STOP = 5e-6
HELD_SPAN = 2e-6
EXTRACTED = ROOT / "build" / "extracted" / "knit_core.spice"


class LeakCurveError(RuntimeError):
    pass


# NETLIST

def subckt_ports(text: str, name: str) -> list[str]:
    """The ports of .subckt NAME in TEXT, lower case, continuation lines joined, parameters left out."""
    lines = text.splitlines()
    for k, line in enumerate(lines):
        if re.match(rf"^\.subckt\s+{re.escape(name)}(\s|$)", line.strip(), re.I):
            words = line.split()[2:]
            for more in lines[k + 1:]:
                if not more.startswith("+"):
                    break
                words += more[1:].split()
            return [w.lower() for w in words if "=" not in w]
    raise LeakCurveError(f"no .subckt {name} in the netlist")


def cells(root: Path = ROOT, schematic: bool = False) -> tuple[str, str]:
    """(the blocks' netlist, where it came from): the drawn core as extracted when it is built and
    its ports are the schematic's, else the core's schematic. Only the ports are compared, so an
    extraction of a layout behind the schematic in its devices alone would still be taken."""
    schematic_core = (root / "cells" / "knit_core.spice").read_text()
    others = "".join((root / "cells" / f"{c}.spice").read_text() for c in CELLS)
    drawn = root / "build" / "extracted" / "knit_core.spice"
    if schematic:
        reason = "the schematic was asked for (--schematic)"
    elif not drawn.is_file():
        reason = "no extracted core in build/extracted (make extract has built none)"
    else:
        want = subckt_ports(schematic_core, "knit_core")
        have = subckt_ports(drawn.read_text(), "knit_core")
        if have == want:
            return drawn.read_text() + others, "extracted core (build/extracted/knit_core.spice), other blocks schematic"
        missing = [p for p in want if p not in have]
        reason = (f"the extracted core's ports are not the schematic's (missing {' '.join(missing) or 'none'}, "
                  f"{len(have)} against {len(want)}), as the layout is not redrawn for them")
    core = "".join((root / "cells" / f"{c}.spice").read_text() for c in SCHEMATIC_CORE)
    return core + schematic_core + others, f"every block as schematic with its estimated wire loads, because {reason}"


# STATES

def rest_state(hmin: float, hmax: float, vdd: float = VDD) -> bool:
    """True if HIT is held high at rest (above 70 % of the supply throughout), False if it stays
    under 30 %; pulses at rest, or figures that are not numbers, raise."""
    if not all(math.isfinite(v) for v in (hmin, hmax, vdd)) or not vdd > 0 or hmin > hmax:
        raise LeakCurveError(f"HIT's range at rest is not a range: {hmin} to {hmax} V")
    if hmin > 0.7 * vdd:
        return True
    if hmax < 0.3 * vdd:
        return False
    raise LeakCurveError(f"HIT moves at rest without a charge ({hmin:.3g} to {hmax:.3g} V)")


def hit_width(t: list[float], hit: list[float], vdd: float = VDD, span: float = HELD_SPAN) -> float | str | None:
    """HIT's one complete pulse in ns; HELD for one pulse that rose and stayed above 70 % of the
    supply over the last SPAN of the record; None for one still high in a record too short to
    tell. No pulse or several raise."""
    found = waves.pulses(t, hit, 0.3 * vdd, 0.7 * vdd)
    if len(found) != 1:
        raise LeakCurveError(f"expected one HIT pulse, saw {len(found)}")
    start, end = found[0]
    if end is not None:
        return pulse_width_ns(found)
    if t[-1] - start < span:
        return None
    if min(h for ti, h in zip(t, hit) if ti >= t[-1] - span) > 0.7 * vdd:
        return HELD
    raise LeakCurveError(f"HIT dips under 70 % of the supply in the last {span * 1e9:.0f} ns without falling")


# RUNS

def tot_or_held(s: Session, q_fc: float, code: int) -> float | str:
    name = f"tot_{q_fc:g}fc.dat"
    for stop in (20e-9 + 300e-9 + q_fc * 1e-15 / 30e-9, HELD_STOP):
        (s.folder / name).unlink(missing_ok=True)
        s.transient(q_fc, code, ["set wr_singlescale", "set wr_vecnames", f"wrdata {name} v(hit)"],
                    stop=f"{stop * 1e9:.0f}n")
        cols = waves.read_wrdata(s.folder / name)
        width = hit_width(cols[next(iter(cols))], waves.column_any(cols, "v(hit)", "hit"), s.vdd)
        if width is not None:
            return width
    raise LeakCurveError(f"HIT is still high {HELD_STOP * 1e6:g} us after {q_fc:g} fC but not for {HELD_SPAN * 1e6:g} us")


def point(job: tuple[Path, Path, Path, int, int, float]) -> dict[str, object]:
    """One leakage in one mode: OUT - VTHR at rest, then ToT and threshold unless HIT is held.
    A failure fills the cells not yet measured with FAILED and says why in the note."""
    folder, head, netlist, code, lcomp, leak = job
    row: dict[str, object] = {"lcomp": lcomp, "leak_na": leak, "rest_mv": FAILED, "tot_10_ns": FAILED,
                              "tot_40_ns": FAILED, "threshold_fc": FAILED, "note": ""}
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(spice.spiceinit_text())
    text = deck(head, netlist, code, title="KNIT leakage curve: ToT and threshold with strip leakage",
                extra=(f".param il={leak:g}n", "IL 0 mid dc {il}"))
    s = Session(folder, text, VDD, log_name="leakcurve")
    try:
        s.command(f"alterparam lcomp={lcomp}")
        out = s.transient(0.0, code, ["meas tran hmin min v(hit)", "meas tran hmax max v(hit)",
                                      "meas tran orest find v(out) at=19n", "meas tran trest find v(xfe.vthr) at=19n",
                                      "print hmin hmax orest trest"], stop=REST_STOP)
        row["rest_mv"] = (s.value(out, "orest") - s.value(out, "trest")) * 1e3
        if rest_state(s.value(out, "hmin"), s.value(out, "hmax"), s.vdd):
            row.update({k: HELD for k in ("tot_10_ns", "tot_40_ns", "threshold_fc")})
            row["note"] = "HIT high at rest"
            return row
        for q in CHARGES:
            row[f"tot_{q:g}_ns"] = tot_or_held(s, q, code)
        row["threshold_fc"] = threshold_fc(s, code)
        if HELD in (row["tot_10_ns"], row["tot_40_ns"]):
            row["note"] = "HIT rises on a charge and stays high"
    except (LeakCurveError, LeakageError, TrimError, waves.WaveError, OSError) as exc:
        row["note"] = f"{FAILED}: {exc}"[:300]
    finally:
        s.close()
    return row


# RECORD

def cell(value: object, digits: int) -> str:
    return value if isinstance(value, str) else f"{value:.{digits}f}"


def write_record(path: Path, rows: list[dict[str, object]], heading: list[str]) -> None:
    path.parent.mkdir(parents=True, exist_ok=True)
    with open(path, "w", newline="") as f:
        for line in heading:
            f.write(f"# {line}\n")
        w = csv.writer(f)
        w.writerow(FIELDS)
        for r in rows:
            w.writerow([r["lcomp"], f"{r['leak_na']:g}", cell(r["rest_mv"], 3), cell(r["tot_10_ns"], 2),
                        cell(r["tot_40_ns"], 2), cell(r["threshold_fc"], 3), r["note"]])


def read_record(path: Path) -> tuple[list[str], list[dict[str, object]]]:
    """(heading lines, rows) of a record; every mode and leakage exactly once, and every cell a
    number, HELD or FAILED, or it raises."""
    if not path.is_file():
        raise LeakCurveError(f"{path} is missing")
    lines = path.read_text().splitlines()
    heading = [ln[2:] for ln in lines if ln.startswith("# ")]
    reader = csv.DictReader([ln for ln in lines if not ln.startswith("#")])
    if tuple(reader.fieldnames or ()) != FIELDS:
        raise LeakCurveError(f"{path}: columns {reader.fieldnames}, expected {list(FIELDS)}")
    rows = []
    for raw in reader:
        try:
            row: dict[str, object] = {"lcomp": int(raw["lcomp"]), "leak_na": float(raw["leak_na"]), "note": raw["note"]}
            for k in FIELDS[2:-1]:
                row[k] = raw[k] if raw[k] in (HELD, FAILED) else float(raw[k])
        except (TypeError, ValueError):
            raise LeakCurveError(f"{path}: a garbled row {raw}") from None
        if not all(isinstance(v, str) or math.isfinite(v) for v in row.values()):
            raise LeakCurveError(f"{path}: a value that is not finite in {raw}")
        rows.append(row)
    keys = sorted((r["lcomp"], r["leak_na"]) for r in rows)
    want = sorted((m, q) for m in MODES for q in LEAKS_NA)
    if keys != want:
        raise LeakCurveError(f"{path}: the points are not each mode at each of {LEAKS_NA} nA exactly once")
    return heading, rows


# FIGURE

def plot(rows: list[dict[str, object]], path: Path, footnote: str) -> None:
    """ToT at both charges and the threshold against leakage, one line a mode; held points are
    crosses along the top edge, and a failed point stops the figure."""
    if any(FAILED in (r["tot_10_ns"], r["tot_40_ns"], r["threshold_fc"]) for r in rows):
        raise LeakCurveError("a failed point: no figure")
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    fig, (left, right) = plt.subplots(1, 2, figsize=(9, 3.6))
    styles = {1: ("-", "o", "LCOMP high"), 0: ("--", "s", "LCOMP low")}
    colours = {"tot_10_ns": "tab:blue", "tot_40_ns": "tab:red", "threshold_fc": "tab:green"}
    for ax, keys in ((left, ("tot_40_ns", "tot_10_ns")), (right, ("threshold_fc",))):
        for key in keys:
            for mode, (line, marker, name) in styles.items():
                points = sorted((r["leak_na"], r[key]) for r in rows if r["lcomp"] == mode)
                good = [(x, y) for x, y in points if not isinstance(y, str)]
                held = [x for x, y in points if y == HELD]
                what = f"{name}, {key.split('_')[1]} fC" if key != "threshold_fc" else name
                ax.plot([p[0] for p in good], [p[1] for p in good], line, marker=marker, ms=4,
                        color=colours[key], label=what)
                if held:
                    ax.plot(held, [0.97 - 0.05 * keys.index(key)] * len(held), "x", ms=6, color=colours[key],
                            transform=ax.get_xaxis_transform(), clip_on=False,
                            label=f"{what}: HIT held")
        ax.set_xlabel("strip leakage (nA)")
        ax.grid(alpha=0.3)
        ax.legend(fontsize=6)
    left.set_ylabel("ToT on HIT (ns)")
    right.set_ylabel("threshold at TRIM_TT (fC)")
    fig.suptitle("KNIT at tt against strip leakage, made by knit/leakcurve.py (make leakcurve)", fontsize=9)
    fig.tight_layout()
    fig.text(0.995, 0.005, f"knit/leakcurve.py, {footnote}", ha="right", va="bottom", fontsize=6, color="gray")
    path.parent.mkdir(parents=True, exist_ok=True)
    fig.savefig(path, dpi=110)
    plt.close(fig)


def label(heading: list[str]) -> str:
    """The figure's footnote from the record's heading: the run and the netlist."""
    netlist = [h for h in heading if h.startswith("netlist: ")]
    if not heading or " on " not in heading[0] or len(netlist) != 1:
        raise LeakCurveError(f"the record's heading does not name its run and netlist: {heading}")
    core = "extracted core" if netlist[0].startswith("netlist: extracted core") else "schematic core"
    return f"{heading[0].split(' on ', 1)[1]}, {core}"


def main(argv: list[str] | None = None) -> int:
    ap = argparse.ArgumentParser(description="ToT and threshold against strip leakage at tt, both LCOMP modes")
    ap.add_argument("--jobs", type=int, default=3)
    ap.add_argument("--schematic", action="store_true", help="the core's schematic even if an extraction is built")
    ap.add_argument("--record", type=Path, default=ROOT / "doc" / "leakage" / "leakcurve.csv")
    ap.add_argument("--figure", type=Path, default=ROOT / "doc" / "figures" / "leakage.png")
    ap.add_argument("--plot-only", action="store_true", help="redraw the figure from the record")
    args = ap.parse_args(argv)
    try:
        if args.plot_only:
            heading, rows = read_record(args.record)
            plot(rows, args.figure, label(heading))
            print(f"knit.leakcurve: drew {args.figure} from {args.record}")
            return 0

        made = stamp()
        start = time.monotonic()
        build = ROOT / "build" / "leakcurve"
        build.mkdir(parents=True, exist_ok=True)
        text, source = cells(ROOT, args.schematic)
        netlist, head = build / "cells.spice", build / "header.spice"
        netlist.write_text(text)
        head.write_text(header())
        code = trim_tt()
        jobs = [(build / f"lcomp{m}_{q:g}na", head, netlist, code, m, q) for m in MODES for q in LEAKS_NA]
        with ProcessPoolExecutor(max_workers=args.jobs) as pool:
            rows = list(pool.map(point, jobs))
        minutes = (time.monotonic() - start) / 60
    except (LeakCurveError, TrimError, RuntimeError, OSError) as exc:
        print(f"knit.leakcurve: {exc}", file=sys.stderr)
        return 1

    heading = [f"generated by knit/leakcurve.py (make leakcurve) on {made}",
               f"tt (1.2 V, 27 C), TRIM_TT = {code}", f"netlist: {source}",
               f"{len(jobs)} points on {args.jobs} ngspice processes of one thread, {minutes:.1f} minutes",
               f"cells: a number, '{HELD}' (HIT stays high, so there is nothing to measure) or '{FAILED}' (see the note)"]
    write_record(args.record, rows, heading)
    for r in rows:
        print(f"  LCOMP {r['lcomp']}, {r['leak_na']:g} nA: rest {cell(r['rest_mv'], 3)} mV, ToT "
              f"{cell(r['tot_10_ns'], 2)} / {cell(r['tot_40_ns'], 2)} ns at 10 / 40 fC, threshold "
              f"{cell(r['threshold_fc'], 3)} fC {r['note']}")
    print(f"knit.leakcurve: wrote {args.record} in {minutes:.1f} minutes")
    try:
        plot(rows, args.figure, label(heading))
    except LeakCurveError as exc:
        args.figure.unlink(missing_ok=True)
        print(f"knit.leakcurve: {exc}; {args.figure} removed", file=sys.stderr)
        return 1
    print(f"knit.leakcurve: drew {args.figure}")
    return 0


if __name__ == "__main__":
    raise SystemExit(main())
