# Writes the datasheet's curves (doc/figures/*.png) and its table of rows (build/datasheet_rows.md,
# pasted into doc/datasheet.md) from one whole `signoff run signoff/knit.toml` (build/signoff/knit)
# and `make sweep` (doc/sweep).
import argparse
import csv
import re
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from knit import tot, waves  # noqa: E402

CORNERS = ["tt", "ss_cold", "ff_hot"]
COLOURS = {"tt": "tab:blue", "ss_cold": "tab:green", "ff_hot": "tab:red"}
SHOT = re.compile(r"^\s*shot main\s+([\d.]+) fC: pulses (\d+), tot ([\d.]+|none) ns")
FIGURE = re.compile(r"^(\w+) = (\S+)$")


class PlotError(RuntimeError):
    pass


def save(fig, path: Path, label: str) -> None:
    """Each figure names its generator and the run that it shows."""
    fig.text(0.995, 0.005, f"doc/plots.py, {label}", ha="right", va="bottom", fontsize=6, color="gray")
    fig.savefig(path, dpi=110)
    plt.close(fig)


def need(path: Path) -> Path:
    if not path.is_file():
        raise PlotError(f"{path} is missing")
    return path


def transistor_tot(run: Path, corner: str) -> list[tuple[float, float]]:
    points = []
    for line in need(run / "spec" / "inl" / corner / "post.log").read_text().splitlines():
        m = SHOT.match(line)
        if m and m.group(2) == "1" and m.group(3) != "none":
            points.append((float(m.group(1)), float(m.group(3))))
    if len(points) != 8:
        raise PlotError(f"the inl bench at {corner} gave {len(points)} of its 8 charges")
    return sorted(points)


def model_tot(sweep: Path) -> dict[str, list[tuple[float, float]]]:
    lines = [ln for ln in need(sweep).read_text().splitlines() if not ln.startswith("#")]
    out: dict[str, list[tuple[float, float]]] = {c: [] for c in CORNERS}
    for row in csv.DictReader(lines):
        if row["tot_ns"]:
            out[row["corner"]].append((float(row["charge_fc"]), float(row["tot_ns"])))
    if not all(out.values()):
        raise PlotError(f"{sweep} lacks a corner")
    return out


def figures(log: Path) -> dict[str, float]:
    found = {}
    for line in need(log).read_text().splitlines():
        m = FIGURE.match(line.strip())
        if m:
            found[m.group(1)] = float(m.group(2))
    return found


def plot_tot(run: Path, sweep: Path, out: Path, label: str) -> None:
    model = model_tot(sweep)
    fig, (ax, res) = plt.subplots(1, 2, figsize=(9, 3.6))
    for c in CORNERS:
        pts = transistor_tot(run, c)
        q, t = [p[0] for p in pts], [p[1] for p in pts]
        mq = [p[0] for p in model[c] if p[0] <= 60]
        mt = [p[1] for p in model[c] if p[0] <= 60]
        ax.plot(mq, mt, color=COLOURS[c], lw=1, label=f"{c} model")
        ax.plot(q, t, "o", color=COLOURS[c], ms=4, label=f"{c} transistors")
        a, b = tot.line_fit(q, t)
        res.plot(q, [100 * (ti - (a + b * qi)) / t[-1] for qi, ti in zip(q, t)], "o-",
                 color=COLOURS[c], ms=4, label=c)
    ax.set_xlabel("charge (fC)")
    ax.set_ylabel("ToT on HIT (ns)")
    ax.legend(fontsize=7)
    ax.grid(alpha=0.3)
    res.set_xlabel("charge (fC)")
    res.set_ylabel("INL residual (% of ToT at 50 fC)")
    res.axhline(1.5, color="k", lw=0.5, ls="--")
    res.axhline(-1.5, color="k", lw=0.5, ls="--")
    res.legend(fontsize=7)
    res.grid(alpha=0.3)
    fig.tight_layout()
    save(fig, out / "tot_inl.png", label)


def plot_trim(run: Path, out: Path, label: str) -> None:
    fig, (ax, hist) = plt.subplots(1, 2, figsize=(9, 3.4))
    for c in CORNERS:
        codes = []
        for line in need(run / "spec" / "trimcodes" / c / "codes.txt").read_text().split("\n"):
            if line.startswith("code "):
                _, code, _, mv = line.split()
                codes.append((int(code), float(mv)))
        if len(codes) != 64:
            raise PlotError(f"the trimcodes bench at {c} wrote {len(codes)} of 64 codes")
        ax.plot([p[0] for p in codes], [p[1] for p in codes], color=COLOURS[c], label=c)
    ax.set_xlabel("trim code")
    ax.set_ylabel("VTOP - VTHR at rest (mV)")
    ax.legend(fontsize=7)
    ax.grid(alpha=0.3)
    samples = sorted((run / "spec" / "trim").glob("tt_sample_*"), key=lambda p: int(p.name.split("_")[-1]))
    if len(samples) != 20:
        raise PlotError(f"the trim bench has {len(samples)} of its 20 samples")
    before, after = [], []
    for s in samples:
        f = figures(s / "command.log")
        before.append(f["untrimmed_fc"])
        after.append(f["trimmed_fc"])
    n = range(1, len(samples) + 1)
    hist.plot(n, before, "o", color="tab:gray", ms=4, label="untrimmed (TRIM_TT)")
    hist.plot(n, after, "o", color="tab:blue", ms=4, label="trimmed")
    hist.axhline(2.0, color="k", lw=0.5, ls="--")
    hist.set_xlabel("mismatch sample (tt)")
    hist.set_ylabel("threshold (fC)")
    hist.legend(fontsize=7)
    hist.grid(alpha=0.3)
    fig.tight_layout()
    save(fig, out / "trim.png", label)


def plot_noise(run: Path, out: Path, label: str) -> None:
    fig, ax = plt.subplots(figsize=(4.8, 3.4))
    for c in CORNERS:
        cols = waves.read_wrdata(need(run / "spec" / "enc" / c / "onoise.dat"))
        f = cols[next(iter(cols))]
        density = waves.column(cols, "onoise_spectrum")
        ax.loglog(f, [d * 1e9 for d in density], color=COLOURS[c], label=c)
    ax.set_xlabel("frequency (Hz)")
    ax.set_ylabel("noise at OUT (nV/rtHz)")
    ax.legend(fontsize=7)
    ax.grid(alpha=0.3, which="both")
    fig.tight_layout()
    save(fig, out / "noise.png", label)


MODEL_ROWS = {"model", "tot_gain"}   # figures of the model, its parameters from the extracted core
# signoff calls a row 'schematic' where any block in it is one; in signoff/knit.toml only the core
# has a layout, and every bench simulates it extracted
SOURCES = {"schematic": "core extracted, others schematic", "extracted": "extracted",
           "configured": "RTL or stock flow", "model": "model"}


def rows_table(run: Path, table_path: Path) -> None:
    """Every row of the run at each corner, with min, typical (tt) and max; samples of a mismatch
    run give their range, a statistic over them goes under tt with its name."""
    table: dict[str, dict[str, str | list[float]]] = {}
    units: dict[str, str] = {}
    sources: dict[str, set[str]] = {}
    with open(need(run / "spec" / "values.csv")) as f:
        for row in csv.DictReader(f):
            name, where = row["row"], row["where"]
            value = float(row["value"])
            units[name] = row["unit"]
            if not (name in MODEL_ROWS or row["netlist"] in SOURCES):
                raise PlotError(f"values.csv: row {name} comes from an unknown netlist {row['netlist']!r}")
            sources.setdefault(name, set()).add(SOURCES["model" if name in MODEL_ROWS else row["netlist"]])
            cells = table.setdefault(name, {})
            corner = where.split()[0].rstrip(",")
            if "sample" in where and "," not in where:
                cells.setdefault("samples", []).append(value)
            elif corner in CORNERS:
                extra = where[len(corner):].strip(" ,")
                text = f"{value:.4g}" + (f" ({extra})" if extra else "")
                cells[corner] = (cells[corner] + "; " + text) if corner in cells else text
                cells.setdefault("all", []).append(value)
            else:
                raise PlotError(f"values.csv: row {name} at an unknown place {where!r}")
    lines = ["| row | unit | min | tt | ss_cold | ff_hot | max | from |",
             "|---|---|---|---|---|---|---|---|"]
    for name, cells in table.items():
        values = list(cells.get("all", [])) + list(cells.get("samples", []))
        tt = cells.get("tt", "")
        if "samples" in cells:
            tt = (f"{tt}; " if tt else "") + f"{len(cells['samples'])} samples"
        lines.append(f"| {name} | {units[name]} | {min(values):.4g} | {tt} | {cells.get('ss_cold', '')} | "
                     f"{cells.get('ff_hot', '')} | {max(values):.4g} | {', '.join(sorted(sources[name]))} |")
    table_path.write_text("\n".join(lines) + "\n")


def main() -> int:
    ap = argparse.ArgumentParser(description="the datasheet's curves from one whole run")
    ap.add_argument("--run", type=Path, default=ROOT / "build" / "signoff" / "knit")
    ap.add_argument("--sweep", type=Path, default=ROOT / "doc" / "sweep" / "model_sweep.csv")
    ap.add_argument("--out", type=Path, default=ROOT / "doc" / "figures")
    ap.add_argument("--table", type=Path, default=ROOT / "build" / "datasheet_rows.md")
    ap.add_argument("--label", required=True, help="the run, as the figures name it")
    args = ap.parse_args()
    args.out.mkdir(parents=True, exist_ok=True)
    try:
        plot_tot(args.run, args.sweep, args.out, args.label)
        plot_trim(args.run, args.out, args.label)
        plot_noise(args.run, args.out, args.label)
        rows_table(args.run, args.table)
    except (PlotError, KeyError, ValueError, OSError) as exc:
        print(f"plots: {exc}", file=sys.stderr)
        return 1
    print(f"plots: wrote {args.out}")
    return 0


if __name__ == "__main__":
    raise SystemExit(main())
