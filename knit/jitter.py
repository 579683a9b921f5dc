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

from knit import post, spice, tot, waves
from knit.trim import ROOT, TrimError, pulse_width_ns

CHARGES = (10.0, 40.0)  # fC
SHOTS = 20              # noisy transients at each charge
SEED = 1000             # shot k at charge index c draws from random.Random(SEED + 100 c + k)
DISCHARGE_SEED = 5000   # and its discharge source from random.Random(DISCHARGE_SEED + 100 c + k)
T0 = 500e-9             # s, the charge's start, so the noise has run for 0.5 us by then
STOP = 2e-6             # s
VDD = 1.2
BAND = (1e3, 1e9)       # Hz, the enc bench's .noise band
# One white source in the IN-INA joint stands for every noise source of the channel. Its points
# are 1 ns apart, which is white within 0.3% up to 20 MHz (five times the CSA's loop crossover)
# and equals the transient's step cap, so the source adds no time points of its own.
STEP = 1e-9
# A current source at IN carries the discharge's noise, which M1 filters at rest and the ramp
# integrates while M1 is held off. Its white part is independent points like the voltage
# source's, and what the density has over that floor (1/f and M2's gate filter) is random-phase
# tones at the .noise points up to TONE_TOP, where the PWL's points still follow a tone.
TONE_TOP = 100e6        # Hz
CELLS = ("knit_disc", "knit_trimdac", "knit_bias")
SCHEMATIC_CORE = ("knit_csa", "knit_discharge")
EXTRACTED_GATE, SCHEMATIC_GATE = "xfe.xcore.x2_vgm", "xfe.xcore.x2.vgm"   # M2's gate node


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


def discharge_source(freq: list[float], density: list[float], top: float = TONE_TOP,
                     step: float = STEP) -> tuple[float, list[tuple[float, float]]]:
    """(rms of the white points, [(frequency, amplitude)] of the tones) for a current of the
    one-sided DENSITY (A^2/Hz at FREQ). The white level is the density's least value up to TOP,
    and each point up to TOP gives a tone for the excess over its share of the band (edges at
    the geometric means of neighbouring points)."""
    if len(freq) != len(density) or len(freq) < 2:
        raise JitterError("the density needs two equal-length lists of at least two points")
    if any(b <= a for a, b in zip(freq, freq[1:])) or not freq[0] > 0:
        raise JitterError("the density's frequencies must be positive and rise")
    if not all(d > 0 and math.isfinite(d) for d in density):
        raise JitterError("the density must be positive and finite")
    inside = [k for k, f in enumerate(freq) if f <= top]
    if len(inside) < 2:
        raise JitterError(f"the density has fewer than two points up to {top:g} Hz")
    floor = min(density[k] for k in inside)
    edges = [freq[0]] + [math.sqrt(a * b) for a, b in zip(freq, freq[1:])] + [freq[-1]]
    tones = []
    for k in inside:
        excess = density[k] - floor
        if excess > 0:
            tones.append((freq[k], math.sqrt(2 * excess * (edges[k + 1] - edges[k]))))
    return math.sqrt(floor / (2 * step)), tones


def discharge_points(white: float, tones: list[tuple[float, float]], seed: int, stop: float = STOP,
                     step: float = STEP) -> list[float]:
    """The current's points STEP apart from STEP to STOP after a first point of 0: independent
    Gaussian points of rms WHITE plus every tone at a phase drawn from SEED. Each tone's amplitude
    is raised by 1/sinc^2(f step), the loss of a line drawn through its samples."""
    rng = random.Random(seed)
    phases = [rng.uniform(0.0, 2 * math.pi) for _ in tones]
    gains = [amp / sinc4(f, step) ** 0.5 for f, amp in tones]
    points = [0.0]
    for j in range(1, int(round(stop / step)) + 1):
        t = j * step
        wave = sum(g * math.cos(2 * math.pi * f * t + ph) for (f, _), g, ph in zip(tones, gains, phases))
        points.append(rng.gauss(0.0, white) + wave)
    return points


def source_charge_e(white: float, tones: list[tuple[float, float]], length: float, step: float = STEP) -> float:
    """The spread in electrons that the source leaves on Cf over LENGTH seconds, by the enc bench's
    rule: its white points' density 2 white^2 step sinc^4(f step) from 1 kHz to 0.5/step, and each tone's
    power a^2/2 through |T sinc(pi f T)|^2."""
    freq = [1e3 * 10 ** (k / 100) for k in range(571)]   # to 0.5 / step
    shape = [2 * white * white * step * sinc4(f, step) for f in freq]
    var = tot.charge_variance(freq, shape, length)
    var += sum(0.5 * a * a * (math.sin(math.pi * f * length) / (math.pi * f)) ** 2 for f, a in tones)
    return math.sqrt(var) / post.E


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


def enc_deck(netlist: Path, extracted: bool = True) -> str:
    """benches/enc.spice as it stands, with the corner and the blocks in front. The deck names
    M2's gate node as the drawn core's extraction does; the schematic has it one level down."""
    text = (ROOT / "benches" / "enc.spice").read_text().replace("$ROOT", str(ROOT))
    if not extracted:
        text = text.replace(EXTRACTED_GATE, SCHEMATIC_GATE)
    lines = text.splitlines()
    body = [ln for ln in lines[1:] if not ln.strip().lower().endswith("/cells/knit_core.spice")]
    return "\n".join([lines[0], header(), f".include {netlist}"] + body) + "\n"


def shot_deck(netlist: Path, control: list[str], source: str, q_fc: float = 0.0,
              current: str | None = None) -> str:
    """The channel on the strip with a voltage source VN in the IN-INA joint and, given CURRENT,
    a current source IDN from IN."""
    return "\n".join([
        "KNIT jitter shot: the channel with noise sources in the IN-INA joint and at IN",
        header(),
        f".include {netlist}",
        f".include {ROOT / 'benches' / 'bench.spice'}",
        f".include {ROOT / 'cells' / 'knit_frontend.spice'}",
        f"XB in mid 0 vdda iref d0 d1 d2 d3 d4 d5 lcomp knit_bench code={{trim_tt}}",
        f"XQ mid 0 knit_charge q={q_fc * 1e-15:.6g} t0={T0:.6g}",
        f"VN ina in {source}",
        *([f"IDN in 0 {current}"] if current else []),
        "XFE in ina iref d0 d1 d2 d3 d4 d5 lcomp out hit vdda 0 knit_frontend",
        "XL hit vdda 0 knit_hitload",
        ".control", *control, ".endc", ".end", ""])


# RUNS

def run_shot(job: tuple[Path, Path, float, int, float, int, float, list[tuple[float, float]]]) -> float:
    """HIT's width in ns for one charge with the two seeded sources."""
    folder, netlist, q_fc, seed, sigma, current_seed, white, tones = job
    control = ["set wr_singlescale", "set wr_vecnames", "save hit",
               f"tran 0.5n {STOP * 1e9:.0f}n 0 1n", "wrdata shot.dat v(hit)"]
    text = shot_deck(netlist, control, pwl(noise_points(sigma, seed)), q_fc,
                     pwl(discharge_points(white, tones, current_seed)))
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
        spice.run(enc_deck(netlist, args.extracted), build / "enc", "enc", timeout=900)
        manifest = post.read_manifest(build / "enc")
        estimate = post.post_enc(manifest)
        white, tones = discharge_source(*post.discharge_spectrum(manifest, estimate["ramp_id_na"] * 1e-9))

        # the source's size from .noise of OUT - VTHR with VN as the input
        control = ["set wr_singlescale", "set wr_vecnames",
                   f"noise v(out, xfe.vthr) VN dec 20 {BAND[0]:g} {BAND[1]:g} 1",
                   "setplot noise1", "wrdata transfer.dat onoise_spectrum inoise_spectrum",
                   "setplot noise2", "print onoise_total > total.txt"]
        spice.run(shot_deck(netlist, control, "dc 0 ac 1"), build / "size", "size", timeout=900)
        total = post.read_noise(build / "size" / "total.txt")["onoise_total"]
        freq, gain2 = read_transfer(build / "size" / "transfer.dat")
        sigma = point_sigma(total, freq, gain2)

        jobs = [(build / f"q{q:g}_{k}", netlist, q, SEED + 100 * c + k, sigma, DISCHARGE_SEED + 100 * c + k,
                 white, tones) for c, q in enumerate(CHARGES) for k in range(SHOTS)]
        with ProcessPoolExecutor(max_workers=args.jobs) as pool:
            widths = list(pool.map(run_shot, jobs))
    except (JitterError, post.PostError, waves.WaveError, RuntimeError, OSError, ValueError) as exc:
        print(f"knit.jitter: {exc}", file=sys.stderr)
        return 1

    by_charge = {q: widths[c * SHOTS:(c + 1) * SHOTS] for c, q in enumerate(CHARGES)}
    stats = {q: spread(v) for q, v in by_charge.items()}
    gain = (stats[CHARGES[1]][0] - stats[CHARGES[0]][0]) / (CHARGES[1] - CHARGES[0])
    rows = []
    for q, suffix in zip(CHARGES, ("", "_40")):
        rows += [("estimate_ns", q, estimate[f"jitter{suffix}_ns"], "enc bench's rule on .noise"),
                 ("estimate_e", q, estimate[f"jitter{suffix}_e"], "enc bench's rule on .noise"),
                 ("estimate_discharge_e", q, estimate[f"discharge{suffix}_e"], "its discharge term alone")]
    for q, (mean, sd, err) in stats.items():
        rows += [("tot_mean_ns", q, mean, f"{SHOTS} transients"),
                 ("tot_sigma_ns", q, sd, f"{SHOTS} transients"),
                 ("tot_sigma_stderr_ns", q, err, "standard error of the sigma"),
                 ("tot_sigma_e", q, sd / gain * 1e-15 / post.E, "through the transients' ToT gain"),
                 ("source_discharge_e", q, source_charge_e(white, tones, mean * 1e-9),
                  "the current source's own spread over the mean ToT")]

    args.out.parent.mkdir(parents=True, exist_ok=True)
    with open(args.out, "w", newline="") as f:
        f.write(f"# generated by knit/jitter.py (make jitter) on {made}; tt (1.2 V, 27 C), {source}\n")
        f.write(f"# noise, two sources: a white voltage source in the IN-INA joint, {sigma * math.sqrt(2 * STEP) * 1e9:.4g} "
                f"nV/rtHz ({sigma * 1e6:.4g} uV rms points {STEP * 1e9:g} ns apart, seeds from {SEED}), sized to "
                f"OUT - VTHR's {total * 1e3:.4g} mV rms over {BAND[0] * 1e-3:g} kHz to {BAND[1] * 1e-9:g} GHz at rest; "
                f"a current source at IN with the discharge's density from the enc bench, white points of "
                f"{white * 1e9:.4g} nA rms ({white * math.sqrt(2 * STEP) * 1e15:.4g} fA/rtHz, seeds from {DISCHARGE_SEED}) "
                f"and {len(tones)} random-phase tones up to {TONE_TOP * 1e-6:g} MHz for the excess over that floor\n")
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
