"""ToT against charge on the model, 1 to 130 fC at each corner (make sweep)."""
from __future__ import annotations

import argparse
import csv
import datetime
import math
import shutil
import subprocess
import sys
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

from knit import spice, tot, waves
from knit.trim import ROOT, Session, TrimError, trim_tt

CORNERS = {"tt": 1.2, "ss_cold": 1.08, "ff_hot": 1.32}
CHARGES = [1.0 + 0.5 * k for k in range(259)]     # 1 to 130 fC
CLOCK = 10e-9
CODE_MAX = 255
RANGES = {"inl_6_50_pct": (6.0, 50.0), "inl_10_40_pct": (10.0, 40.0)}


# FIGURES

def counter_code(rise: float, fall: float, period: float = CLOCK) -> int:
    """Rising clock edges (at whole periods) within (RISE, FALL], saturated at 255: the code
    that the counter's first flop gives for a HIT pulse."""
    if not fall > rise:
        raise ValueError(f"the pulse ends at {fall:.4g} s, not after its start at {rise:.4g} s")
    return min(CODE_MAX, math.floor(fall / period) - math.floor(rise / period))


def shot(t: list[float], hit: list[float], vdd: float) -> tuple[int, float | None, float | None]:
    """(complete pulses, rise, fall) of HIT, the times only for a single complete pulse."""
    found = waves.pulses(t, hit, 0.3 * vdd, 0.7 * vdd)
    complete = [p for p in found if p[1] is not None]
    if len(found) != 1 or len(complete) != 1:
        return len(complete), None, None
    return 1, complete[0][0], complete[0][1]


def summary(rows: list[dict]) -> dict[str, float | str]:
    """INL over each range from the single-pulse points, the lowest charge that fires, the
    lowest that reaches code 255, and the charges that did not give one pulse."""
    good = {r["charge_fc"]: r["tot_ns"] for r in rows if r["pulses"] == 1}
    out: dict[str, float | str] = {}
    for name, (lo, hi) in RANGES.items():
        pts = sorted((q, v) for q, v in good.items() if lo <= q <= hi)
        expected = [q for q in (r["charge_fc"] for r in rows) if lo <= q <= hi]
        if len(pts) != len(expected):
            out[name] = "missing points"
            continue
        out[name] = tot.inl_pct([p[0] for p in pts], [p[1] for p in pts])
    fired = [r["charge_fc"] for r in rows if r["pulses"] == 1]
    out["first_fire_fc"] = min(fired) if fired else "none"
    full = [r["charge_fc"] for r in rows if r["code"] == CODE_MAX]
    out["saturation_fc"] = min(full) if full else "none"
    out["misses"] = " ".join(f"{r['charge_fc']:g}" for r in rows if r["pulses"] != 1 and r["charge_fc"] >= 4) or "none"
    return out


# RUNS

def corner_deck(corner: str, folder: Path) -> str:
    """The model bench's channel deck at CORNER, with the parameters that `signoff sim ... model`
    fits there; its run folder is copied, since the next signoff run empties it."""
    cmd = ["signoff", "sim", "signoff/knit.toml", "model", "--corner", corner]
    proc = subprocess.run(cmd, cwd=ROOT, capture_output=True, text=True)
    (folder / "signoff.log").write_text(proc.stdout + proc.stderr)
    # signoff's exit code also reflects rows judged here, so the bench's own log decides
    run = ROOT / "build" / "signoff" / "knit.sim.model" / "spec" / "model" / corner
    log = run / "command.log"
    if not (run / "model.sp").is_file() or not log.is_file() or "tot_err_pct = " not in log.read_text():
        raise TrimError(f"{' '.join(cmd)} gave no fitted model, see {folder / 'signoff.log'}")
    for name in ("model.sp", "header.spice", "cells.spice", "frontend_model.spice", "command.log"):
        shutil.copy(run / name, folder / name)
    text = (folder / "model.sp").read_text().replace(str(run), str(folder))
    if str(run) in text or str(folder / "header.spice") not in text:
        raise TrimError(f"the model deck at {corner} does not include its run folder's files")
    return text


def worker(job: tuple[str, str, float, list[float], Path]) -> list[dict]:
    corner, deck_text, vdd, charges, folder = job
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(
        spice.spiceinit_text() + f"osdi '{ROOT / 'build' / 'model' / 'knit_core.osdi'}'\n")
    code = trim_tt()
    s = Session(folder, deck_text, vdd, log_name="sweep")
    rows = []
    try:
        for q in charges:
            row = {"corner": corner, "charge_fc": q, "pulses": 0, "tot_ns": None, "code": None, "note": ""}
            record = folder / "shot.dat"
            record.unlink(missing_ok=True)
            stop = 20e-9 + 600e-9 + q * 1e-15 / 30e-9
            try:
                s.transient(q, code, ["set wr_singlescale", "set wr_vecnames", "wrdata shot.dat v(hit)"],
                            stop=f"{stop * 1e9:.0f}n")
                cols = waves.read_wrdata(record)
                n, rise, fall = shot(cols[next(iter(cols))], waves.column_any(cols, "v(hit)", "hit"), vdd)
                row["pulses"] = n
                if n == 1:
                    row["tot_ns"] = (fall - rise) * 1e9
                    row["code"] = counter_code(rise, fall)
                else:
                    row["note"] = "no pulse" if n == 0 else f"{n} pulses"
            except (TrimError, waves.WaveError) as exc:
                row["note"] = f"run failed: {exc}"[:200]
            rows.append(row)
    finally:
        s.close()
    return rows


def main(argv: list[str] | None = None) -> int:
    ap = argparse.ArgumentParser(description="ToT against charge on the model at each corner")
    ap.add_argument("--jobs", type=int, default=4)
    ap.add_argument("--out", type=Path, default=ROOT / "doc" / "sweep")
    args = ap.parse_args(argv)
    build = ROOT / "build" / "sweep"
    shutil.rmtree(build, ignore_errors=True)
    # the tree as it is when the sweep starts
    commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True,
                            text=True).stdout.strip() or "unknown"
    dirty = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"], cwd=ROOT,
                           capture_output=True, text=True).stdout.strip()
    stamp = (f"# generated by knit/sweep.py (make sweep) on {datetime.date.today()} from commit {commit}"
             f"{' with local changes' if dirty else ''}; the model (model/knit_core.va) in the channel, "
             f"parameters fitted by the model bench on the extracted core at each corner\n")
    try:
        jobs = []
        for corner, vdd in CORNERS.items():
            folder = build / corner
            folder.mkdir(parents=True)
            text = corner_deck(corner, folder)
            for k in range(args.jobs):
                part = CHARGES[k::args.jobs]
                jobs.append((corner, text, vdd, part, folder / f"w{k}"))
        with ProcessPoolExecutor(max_workers=args.jobs) as pool:
            rows = [r for part in pool.map(worker, jobs) for r in part]
    except (TrimError, OSError) as exc:
        print(f"knit.sweep: {exc}", file=sys.stderr)
        return 1

    args.out.mkdir(parents=True, exist_ok=True)
    rows.sort(key=lambda r: (list(CORNERS).index(r["corner"]), r["charge_fc"]))
    with open(args.out / "model_sweep.csv", "w", newline="") as f:
        f.write(stamp)
        w = csv.writer(f)
        w.writerow(["corner", "charge_fc", "pulses", "tot_ns", "code", "note"])
        for r in rows:
            w.writerow([r["corner"], f"{r['charge_fc']:g}", r["pulses"],
                        "" if r["tot_ns"] is None else f"{r['tot_ns']:.3f}",
                        "" if r["code"] is None else r["code"], r["note"]])
    with open(args.out / "model_sweep_summary.csv", "w", newline="") as f:
        f.write(stamp)
        w = csv.writer(f)
        w.writerow(["corner", *RANGES, "first_fire_fc", "saturation_fc", "misses"])
        for corner in CORNERS:
            s = summary([r for r in rows if r["corner"] == corner])
            w.writerow([corner] + [f"{v:.4g}" if isinstance(v, float) else v for v in
                                   (s[k] for k in (*RANGES, "first_fire_fc", "saturation_fc", "misses"))])
            print(f"  {corner}: " + ", ".join(f"{k} {v}" for k, v in s.items()))
    print(f"knit.sweep: wrote {args.out / 'model_sweep.csv'} and the summary beside it")
    return 0


if __name__ == "__main__":
    raise SystemExit(main())
