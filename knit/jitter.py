"""ToT jitter at typical from seeded transient noise, against the enc bench's .noise estimate (make jitter)."""
from __future__ import annotations

import argparse
import csv
import datetime
import math
import random
import statistics
import subprocess
import sys
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

from knit import post, spice, waves
from knit.trim import ROOT, TrimError, pulse_width_ns

CHARGES = (10.0, 40.0)  # fC
SHOTS = 20              # noisy transients at each charge
SEED = 1000             # shot k at charge index c draws from random.Random(SEED + 100 c + k)
T0 = 500e-9             # s, the charge's start, so the noise has run for 0.5 us by then
STOP = 2e-6             # s
VDD = 1.2
BAND = (1e3, 1e9)       # Hz, the enc bench's .noise band
# One white source in the IN-INA joint stands for every noise source of the channel. Its points
# are 1 ns apart, which is white within 0.3% up to 20 MHz (five times the CSA's loop crossover)
# and equals the transient's step cap, so the source adds no time points of its own.
STEP = 1e-9
CELLS = ("knit_disc", "knit_trimdac", "knit_bias")
SCHEMATIC_CORE = ("knit_csa", "knit_discharge")


class JitterError(RuntimeError):
    pass


# NOISE SOURCE

def sinc4(f: float, step: float) -> float:
    """sinc^4(f step): the shape of a PWL of independent points STEP apart."""
    x = math.pi * f * step
    return 1.0 if x == 0 else (math.sin(x) / x) ** 4


def point_sigma(total_v: float, freq: list[float], gain2: list[float], step: float = STEP) -> float:
    """The rms of the PWL's points that gives TOTAL_V rms at the output over the points FREQ,
    given |H|^2 from the source to the output at each (GAIN2). A PWL of independent points of
    rms s, STEP apart, has the one-sided density 2 s^2 step sinc^4(f step)."""
    if not (total_v > 0 and math.isfinite(total_v)):
        raise JitterError(f"the output noise must be positive, got {total_v}")
    if len(freq) != len(gain2) or len(freq) < 2:
        raise JitterError("the transfer needs two equal-length vectors of at least two points")
    if any(b <= a for a, b in zip(freq, freq[1:])):
        raise JitterError("the transfer's frequencies must rise")
    g = [h * 2 * step * sinc4(f, step) for f, h in zip(freq, gain2)]
    integral = sum(0.5 * (g[k] + g[k - 1]) * (freq[k] - freq[k - 1]) for k in range(1, len(freq)))
    if not integral > 0:
        raise JitterError("the source does not reach the output")
    return total_v / math.sqrt(integral)


def noise_points(sigma: float, seed: int, stop: float = STOP, step: float = STEP) -> list[float]:
    """Independent Gaussian points of rms SIGMA, STEP apart from STEP to STOP, from SEED, after a
    first point of 0. A first sample in the operating point would be a step at the input once
    the noise moves on, ~80 times larger at OUT through the strip over Cf."""
    rng = random.Random(seed)
    return [0.0] + [rng.gauss(0.0, sigma) for _ in range(int(round(stop / step)))]


def pwl(values: list[float], step: float = STEP) -> str:
    """An ngspice pwl() of VALUES STEP apart, eight points a line."""
    pairs = [f"{k * step:.6g} {v:.6e}" for k, v in enumerate(values)]
    lines = [" ".join(pairs[k:k + 8]) for k in range(0, len(pairs), 8)]
    return "pwl(" + "\n+ ".join(lines) + ")"


# STATISTICS

def spread(values: list[float]) -> tuple[float, float, float]:
    """(mean, sample sigma, standard error of that sigma) of VALUES."""
    if len(values) < 2 or not all(math.isfinite(v) for v in values):
        raise JitterError(f"a spread needs at least two finite values, got {values}")
    sigma = statistics.stdev(values)
    return statistics.fmean(values), sigma, sigma / math.sqrt(2 * (len(values) - 1))


def read_transfer(path: Path) -> tuple[list[float], list[float]]:
    """Frequencies and |H|^2 from a wrdata file of the noise1 plot, output over input density."""
    cols = waves.read_wrdata(path)
    f = cols[next(iter(cols))]
    out = waves.column(cols, "onoise_spectrum")
    inp = waves.column(cols, "inoise_spectrum")
    if any(not v > 0 for v in inp):
        raise JitterError(f"{path}: the input-referred density is not positive everywhere")
    return f, [(o / i) ** 2 for o, i in zip(out, inp)]


# DECKS

def header() -> str:
    models = spice.models_dir()
    return "\n".join([
        f".lib {models / 'cornerMOSlv.lib'} mos_tt",
        f".lib {models / 'cornerRES.lib'} res_typ",
        f".lib {models / 'cornerCAP.lib'} cap_typ",
        ".option method=gear reltol=1e-4 rshunt=1e12", ".temp 27", ".param vdd=1.2", ".param vddd=1.2", ""])


def cells(extracted: bool) -> tuple[str, str]:
    """(the blocks' netlist, its source): the core's schematic, or the drawn core as extracted."""
    if extracted:
        core = ROOT / "build" / "extracted" / "knit_core.spice"
        if not core.is_file():
            raise JitterError(f"{core} is missing: run `make extract` first")
        parts = [core] + [ROOT / "cells" / f"{c}.spice" for c in CELLS]
        source = "extracted core (build/extracted/knit_core.spice), other blocks schematic"
    else:
        parts = [ROOT / "cells" / f"{c}.spice" for c in SCHEMATIC_CORE + ("knit_core",) + CELLS]
        source = "every block as schematic with its estimated wire loads"
    return "".join(p.read_text() for p in parts), source


def enc_deck(netlist: Path) -> str:
    """benches/enc.spice as it stands, with the corner and the blocks in front."""
    lines = (ROOT / "benches" / "enc.spice").read_text().replace("$ROOT", str(ROOT)).splitlines()
    body = [ln for ln in lines[1:] if not ln.strip().lower().endswith("/cells/knit_core.spice")]
    return "\n".join([lines[0], header(), f".include {netlist}"] + body) + "\n"


def shot_deck(netlist: Path, control: list[str], source: str, q_fc: float = 0.0) -> str:
    """The channel on the strip with a voltage source VN in the IN-INA joint."""
    return "\n".join([
        "KNIT jitter shot: the channel with a noise source in the IN-INA joint",
        header(),
        f".include {netlist}",
        f".include {ROOT / 'benches' / 'bench.spice'}",
        f".include {ROOT / 'cells' / 'knit_frontend.spice'}",
        f"XB in mid 0 vdda iref d0 d1 d2 d3 d4 d5 knit_bench code={{trim_tt}}",
        f"XQ mid 0 knit_charge q={q_fc * 1e-15:.6g} t0={T0:.6g}",
        f"VN ina in {source}",
        "XFE in ina iref d0 d1 d2 d3 d4 d5 out hit vdda 0 knit_frontend",
        "XL hit vdda 0 knit_hitload",
        ".control", *control, ".endc", ".end", ""])


# RUNS

def run_shot(job: tuple[Path, Path, float, int, float]) -> float:
    """HIT's width in ns for one charge with the seeded source."""
    folder, netlist, q_fc, seed, sigma = job
    control = ["set wr_singlescale", "set wr_vecnames", "save hit",
               f"tran 0.5n {STOP * 1e9:.0f}n 0 1n", "wrdata shot.dat v(hit)"]
    text = shot_deck(netlist, control, pwl(noise_points(sigma, seed)), q_fc)
    try:
        spice.run(text, folder, "shot", timeout=900)
        cols = waves.read_wrdata(folder / "shot.dat")
        t = cols[next(iter(cols))]
        return pulse_width_ns(waves.pulses(t, waves.column_any(cols, "v(hit)", "hit"), 0.3 * VDD, 0.7 * VDD))
    except (RuntimeError, TrimError, waves.WaveError) as exc:
        raise JitterError(f"{q_fc:g} fC, seed {seed}: {exc}") from None


def stamp() -> str:
    commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True,
                            text=True).stdout.strip() or "unknown"
    dirty = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"], cwd=ROOT,
                           capture_output=True, text=True).stdout.strip()
    return f"{datetime.date.today()} from commit {commit}{' with local changes' if dirty else ''}"


def main(argv: list[str] | None = None) -> int:
    ap = argparse.ArgumentParser(description="ToT jitter at typical from seeded transient noise")
    ap.add_argument("--extracted", action="store_true", help="the drawn core as extracted (make extract)")
    ap.add_argument("--jobs", type=int, default=3)
    ap.add_argument("--out", type=Path, default=ROOT / "doc" / "jitter" / "jitter.csv")
    args = ap.parse_args(argv)
    build = ROOT / "build" / "jitter"
    made = stamp()
    try:
        build.mkdir(parents=True, exist_ok=True)
        text, source = cells(args.extracted)
        netlist = build / "cells.spice"
        netlist.write_text(text)

        # the enc bench's estimate, by its own deck and rule
        spice.run(enc_deck(netlist), build / "enc", "enc", timeout=900)
        estimate = post.post_enc(post.read_manifest(build / "enc"))

        # the source's size from .noise of OUT - VTHR with VN as the input
        control = ["set wr_singlescale", "set wr_vecnames",
                   f"noise v(out, xfe.vthr) VN dec 20 {BAND[0]:g} {BAND[1]:g} 1",
                   "setplot noise1", "wrdata transfer.dat onoise_spectrum inoise_spectrum",
                   "setplot noise2", "print onoise_total > total.txt"]
        spice.run(shot_deck(netlist, control, "dc 0 ac 1"), build / "size", "size", timeout=900)
        total = post.read_noise(build / "size" / "total.txt")["onoise_total"]
        freq, gain2 = read_transfer(build / "size" / "transfer.dat")
        sigma = point_sigma(total, freq, gain2)

        jobs = [(build / f"q{q:g}_{k}", netlist, q, SEED + 100 * c + k, sigma)
                for c, q in enumerate(CHARGES) for k in range(SHOTS)]
        with ProcessPoolExecutor(max_workers=args.jobs) as pool:
            widths = list(pool.map(run_shot, jobs))
    except (JitterError, post.PostError, waves.WaveError, RuntimeError, OSError, ValueError) as exc:
        print(f"knit.jitter: {exc}", file=sys.stderr)
        return 1

    by_charge = {q: widths[c * SHOTS:(c + 1) * SHOTS] for c, q in enumerate(CHARGES)}
    stats = {q: spread(v) for q, v in by_charge.items()}
    gain = (stats[CHARGES[1]][0] - stats[CHARGES[0]][0]) / (CHARGES[1] - CHARGES[0])
    density = sigma * math.sqrt(2 * STEP)
    rows = [("estimate_ns", CHARGES[0], estimate["jitter_ns"], "enc bench's rule on .noise"),
            ("estimate_e", CHARGES[0], estimate["jitter_e"], "enc bench's rule on .noise")]
    for q, (mean, sd, err) in stats.items():
        rows += [("tot_mean_ns", q, mean, f"{SHOTS} transients"),
                 ("tot_sigma_ns", q, sd, f"{SHOTS} transients"),
                 ("tot_sigma_stderr_ns", q, err, "standard error of the sigma"),
                 ("tot_sigma_e", q, sd / gain * 1e-15 / post.E, "through the transients' ToT gain")]

    args.out.parent.mkdir(parents=True, exist_ok=True)
    with open(args.out, "w", newline="") as f:
        f.write(f"# generated by knit/jitter.py (make jitter) on {made}; tt (1.2 V, 27 C), {source}\n")
        f.write(f"# noise: one white source in the IN-INA joint, {density * 1e9:.4g} nV/rtHz "
                f"({sigma * 1e6:.4g} uV rms points {STEP * 1e9:g} ns apart, seeds from {SEED}), sized to "
                f"OUT - VTHR's {total * 1e3:.4g} mV rms over {BAND[0] * 1e-3:g} kHz to {BAND[1] * 1e-9:g} GHz at rest\n")
        w = csv.writer(f)
        w.writerow(["figure", "charge_fc", "value", "note"])
        for name, q, value, note in rows:
            w.writerow([name, f"{q:g}", f"{value:.4g}", note])
    for name, q, value, _ in rows:
        print(f"  {name} at {q:g} fC: {value:.4g}")
    print(f"knit.jitter: wrote {args.out}")
    return 0


if __name__ == "__main__":
    raise SystemExit(main())
