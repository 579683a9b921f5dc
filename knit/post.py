"""Figures of KNIT's benches from the files their decks write (signoff's `post` step)."""
from __future__ import annotations

import argparse
import cmath
import math
import os
import re
import sys
from dataclasses import dataclass
from pathlib import Path

from knit import loop, tot, waves

E = tot.E_CHARGE


class PostError(RuntimeError):
    pass


@dataclass
class Manifest:
    folder: Path
    vdd: float | None = None
    vddd: float | None = None
    tclk: float | None = None
    shots: list[tuple[str, float, float, Path, float | None]] = None
    noise: Path | None = None
    jnoise: Path | None = None
    ac: tuple[Path, Path] | None = None
    settle: tuple[Path, float] | None = None
    margins: list[tuple[str, float]] = None
    steps: list[tuple[Path, float, float]] = None
    spectra: tuple[Path, Path] | None = None
    pair: tuple[str, str] | None = None
    gnoise: Path | None = None
    probes: tuple[Path, Path, Path] | None = None

    def need(self, name: str):
        val = getattr(self, name)
        if val is None or val == []:
            raise PostError(f"manifest.txt in {self.folder} has no '{name}' record")
        return val


def read_manifest(folder: Path) -> Manifest:
    """manifest.txt in FOLDER, one record a line:

        vdd   <volts>                      analog supply of the run
        vddd  <volts>                      digital supply (chain)
        tclk  <seconds>                    counter clock period (chain)
        shot  <set> <q_fc> <t0_s> <file> [<t_end_s>]
                                           one charge of q_fc from t0_s; <file> is a wrdata file
                                           with v(hit) and v(out) (chain: also v(tot0)..v(tot7)
                                           and v(valid)); with t_end_s, the shot is the record
                                           from t0_s - 5 ns to t_end_s
        noise <file>                       `print all` of ngspice's noise2 plot (enc)
        jnoise <file>                      the same for OUT - VTHR (enc)
        ac    <file1> <file2>              Tian's two ac runs (loop), see knit.loop.tian
        margin <name> <mV>                 a saturation margin Vds - Vdsat (loop)
        settle <file> <t90_s>              power-up record with v(out) and v(hit) (powerup)
        step  <file> <t_step_s> <t_end_s>  one edge of a current step into VTOP, its record cut
                                           at t_end_s; <file> has the shunt's current ish and
                                           v(vtop) (shunt)
        spectra <rawfile> <listing>        every device's noise spectrum at OUT (binary rawfile of
                                           the noise1 plot) and `listing e` of the circuit (enc)
        pair  <gate node> <drain node>     M2's gate node and IN, which find the M2 pair (enc)
        gnoise <file>                      wrdata of the noise spectrum on M2's gate node (enc)
        probes <in> <gate> <idis>          wrdata of three ac runs, a unit current into IN, M2's
                                           gate node and IDIS, each with re_/im_ of out, gate, idis

    A line that does not parse, or a file it names that is missing, raises PostError."""
    path = folder / "manifest.txt"
    if not path.is_file():
        raise PostError(f"{path} is missing: the deck did not write its results")
    m = Manifest(folder=folder, shots=[], margins=[], steps=[])

    def num(tok: str, k: int) -> float:
        try:
            v = float(tok)
        except ValueError:
            raise PostError(f"{path} line {k}: {tok!r} is not a number") from None
        if not math.isfinite(v):
            raise PostError(f"{path} line {k}: {tok!r} is not finite")
        return v

    def file(tok: str, k: int) -> Path:
        p = folder / tok
        if not p.is_file():
            raise PostError(f"{path} line {k}: file {tok} is missing")
        return p

    for k, raw in enumerate(path.read_text().splitlines(), start=1):
        f = raw.split()
        if not f:
            continue
        key = f[0].lower()
        if key in ("vdd", "vddd", "tclk") and len(f) == 2:
            setattr(m, key, num(f[1], k))
        elif key == "shot" and len(f) in (5, 6):
            t0 = num(f[3], k)
            t_end = num(f[5], k) if len(f) == 6 else None
            if t_end is not None and not t_end > t0:
                raise PostError(f"{path} line {k}: the shot ends before it starts")
            m.shots.append((f[1], num(f[2], k), t0, file(f[4], k), t_end))
        elif key in ("noise", "jnoise", "gnoise") and len(f) == 2:
            setattr(m, key, file(f[1], k))
        elif key == "spectra" and len(f) == 3:
            m.spectra = (file(f[1], k), file(f[2], k))
        elif key == "pair" and len(f) == 3:
            m.pair = (f[1].lower(), f[2].lower())
        elif key == "probes" and len(f) == 4:
            m.probes = (file(f[1], k), file(f[2], k), file(f[3], k))
        elif key == "ac" and len(f) == 3:
            m.ac = (file(f[1], k), file(f[2], k))
        elif key == "margin" and len(f) == 3:
            m.margins.append((f[1], num(f[2], k)))
        elif key == "settle" and len(f) == 3:
            m.settle = (file(f[1], k), num(f[2], k))
        elif key == "step" and len(f) == 4:
            t_step, t_end = num(f[2], k), num(f[3], k)
            if not t_end > t_step:
                raise PostError(f"{path} line {k}: the step's window ends before it starts")
            m.steps.append((file(f[1], k), t_step, t_end))
        else:
            raise PostError(f"{path} line {k}: cannot parse {raw!r}")
    return m


@dataclass
class ShotResult:
    set: str
    q_fc: float
    pulses: int
    tot_ns: float | None
    lead_ns: float | None
    peak_mv: float
    rest_v: float
    cols: dict
    t0: float = 0.0


def window(cols: dict, t_start: float, t_end: float) -> dict:
    """The columns cut to t_start..t_end (a shot within a longer record)."""
    t = cols[next(iter(cols))]
    keep = [i for i, ti in enumerate(t) if t_start <= ti <= t_end]
    if len(keep) < 2:
        raise PostError(f"the record has no points within {t_start}..{t_end}")
    return {name: [v[i] for i in keep] for name, v in cols.items()}


def analyse_shot(set_: str, q_fc: float, t0: float, path: Path, vdd: float,
                 t_end: float | None = None, cols: dict | None = None) -> ShotResult:
    """One charge's figures from its record (COLS, when the caller has read PATH already)."""
    if cols is None:
        cols = waves.read_wrdata(path)
    if t_end is not None:
        cols = window(cols, t0 - 5e-9, t_end)
    t = cols[next(iter(cols))]
    hit = waves.column_any(cols, "v(hit)", "hit")
    out = waves.column_any(cols, "v(out)", "out")
    ps = waves.pulses(t, hit, 0.3 * vdd, 0.7 * vdd)
    rest = waves.value_at(t, out, t0)
    _, low = waves.extreme(t, out, t0, t[-1], "min")
    tot_ns = lead_ns = None
    if len(ps) == 1 and ps[0][1] is not None:
        tot_ns = (ps[0][1] - ps[0][0]) * 1e9
        lead_ns = (ps[0][0] - t0) * 1e9
    return ShotResult(set_, q_fc, len(ps), tot_ns, lead_ns, (rest - low) * 1e3, rest, cols, t0)


def shots(m: Manifest) -> list[ShotResult]:
    """Every shot of the manifest; a record that holds several shots is read once."""
    vdd = m.need("vdd")
    records: dict[Path, dict] = {}
    out = []
    for s, q, t0, p, t_end in m.need("shots"):
        if p not in records:
            records[p] = waves.read_wrdata(p)
        out.append(analyse_shot(s, q, t0, p, vdd, t_end, records[p]))
    return out


def fmt(x: float | None, spec: str = ".3f") -> str:
    return "none" if x is None else format(x, spec)


def report_shots(rs: list[ShotResult]) -> None:
    for r in rs:
        print(f"  shot {r.set} {r.q_fc:7.3f} fC: pulses {r.pulses}, tot {fmt(r.tot_ns, '.2f')} ns, "
              f"lead {fmt(r.lead_ns, '.2f')} ns, peak {r.peak_mv:.2f} mV, rest {r.rest_v:.4f} V")


def inl_of(rs: list[ShotResult], set_: str) -> float:
    pts = [r for r in rs if r.set == set_]
    if len(pts) < 3:
        raise PostError(f"INL set {set_!r} has {len(pts)} charges")
    bad = [r.q_fc for r in pts if r.tot_ns is None]
    if bad:
        raise PostError(f"charges {bad} fC did not give exactly one complete pulse")
    return tot.inl_pct([r.q_fc for r in pts], [r.tot_ns for r in pts])


def post_inl(m: Manifest) -> dict[str, float]:
    rs = shots(m)
    report_shots(rs)
    return {"inl_pct": inl_of(rs, "main"), "inl_10_40_pct": inl_of(rs, "stretch")}


def post_fire(m: Manifest) -> dict[str, float]:
    rs = shots(m)
    report_shots(rs)
    return tot.fire_figures([tot.Shot(r.q_fc, r.pulses, r.tot_ns, r.peak_mv) for r in rs])


def read_code(cols: dict, vddd: float) -> tuple[int | None, float]:
    """Counter output at the end of the record: (code, or None unless valid; valid level)."""
    half = 0.5 * vddd
    valid = waves.column(cols, "v(valid)")[-1]
    bits = [waves.column(cols, f"v(tot{i})")[-1] for i in range(8)]
    for b in bits + [valid]:
        if half * 0.6 < b < half * 1.4:   # between 0.3 and 0.7 of vddd: not a logic level
            raise PostError(f"counter output at {b:.3f} V is not a logic level")
    code = sum((1 << i) for i, b in enumerate(bits) if b > half)
    return (code if valid > half else None), valid


def post_chain(m: Manifest) -> dict[str, float]:
    rs = shots(m)
    vddd, tclk = m.need("vddd"), m.need("tclk")
    pts = []
    for r in rs:
        code, _ = read_code(r.cols, vddd)
        print(f"  chain {r.q_fc:6.2f} fC: pulses {r.pulses}, analog ToT {fmt(r.tot_ns, '.2f')} ns "
              f"= {fmt(None if r.tot_ns is None else r.tot_ns * 1e-9 / tclk, '.2f')} periods, code {code}")
        pts.append((r.q_fc, r.pulses, None if r.tot_ns is None else r.tot_ns * 1e-9, code))
    figs = {"code_error_lsb": tot.code_error_lsb(pts, tclk)}
    for q, _, _, code in pts:
        if code is not None:          # a charge with no valid code is reported by the lines above
            figs[f"code_{q:g}fc"] = code
    return figs


def post_baseline(m: Manifest) -> dict[str, float]:
    rs = shots(m)
    if len(rs) != 1:
        raise PostError("baseline takes one charge")
    (s_set, q, t0, path, _), r = m.shots[0], rs[0]
    t = r.cols[next(iter(r.cols))]
    out = waves.column_any(r.cols, "v(out)", "out")
    later = waves.value_at(t, out, t0 + 2e-6)
    low = r.rest_v - r.peak_mv * 1e-3
    report_shots(rs)
    figs = {"residual_pct": tot.residual_pct(r.rest_v, low, later), "peak_mv": r.peak_mv}
    vthr = waves.column_any(r.cols, "v(xfe.vthr)", "vthr")
    hit = waves.column_any(r.cols, "v(hit)", "hit")
    ps = waves.pulses(t, hit, 0.3 * m.need("vdd"), 0.7 * m.need("vdd"))
    if len(ps) != 1 or ps[0][1] is None:
        raise PostError(f"the baseline charge gave {len(ps)} pulses, not one complete pulse")
    start, end = ps[0]
    figs["vthr_move_mv"] = 1e3 * tot.largest_move(t, vthr, waves.value_at(t, vthr, t0), start, end + 100e-9)
    return figs


NOISE_LINE = re.compile(r"^\s*(\S.*?)\s*=\s*(\S+)\s*$")


def read_noise(path: Path) -> dict[str, float]:
    vals = {}
    for k, ln in enumerate(path.read_text().splitlines(), start=1):
        if not ln.strip():
            continue
        mt = NOISE_LINE.match(ln)
        if not mt:
            raise PostError(f"{path} line {k}: cannot parse {ln!r}")
        try:
            vals[mt.group(1).lower()] = float(mt.group(2))
        except ValueError:
            raise PostError(f"{path} line {k}: {mt.group(2)!r} is not a number") from None
    if "onoise_total" not in vals:
        raise PostError(f"{path} has no onoise_total")
    return vals


def top_contributors(vals: dict[str, float], n: int = 8) -> list[tuple[str, float]]:
    """Devices by integrated output noise, largest first. ngspice names a device's total
    onoise_total_<device> and its parts onoise_total_<device>_<part> (or '<device> <part>' for
    some compiled models): a name that extends another by '_' or ' ' is a part, not a device."""
    pre = "onoise_total_"
    names = [k for k in vals if k.startswith(pre)]
    keys = set(names)

    def is_part(name: str) -> bool:
        for i, ch in enumerate(name):
            if ch in "_ " and i > len(pre) and name[:i] in keys:
                return True
        return False

    devs = {k[len(pre):]: vals[k] for k in names if not is_part(k)}
    return sorted(devs.items(), key=lambda kv: -kv[1])[:n]


def slope_at(t: list[float], y: list[float], when: float, half: float = 2e-9) -> float:
    """dy/dt at WHEN from the record over WHEN +/- HALF."""
    return (waves.value_at(t, y, when + half) - waves.value_at(t, y, when - half)) / (2 * half)


def post_enc(m: Manifest) -> dict[str, float]:
    vals = read_noise(m.need("noise"))
    rs = shots(m)
    if sorted(r.q_fc for r in rs) != [10.0, 40.0]:
        raise PostError("enc takes the transient charges 10 and 40 fC")
    r10, r40 = sorted(rs, key=lambda r: r.q_fc)
    if r10.tot_ns is None or r40.tot_ns is None:
        raise PostError("a transient charge did not give exactly one complete pulse")
    vn = vals["onoise_total"]
    total_sq = vn * vn
    print(f"  output noise 1 kHz-1 GHz: {vn * 1e3:.4f} mV rms; transient peak at {r10.q_fc:g} fC: {r10.peak_mv:.2f} mV")
    for name, v in top_contributors(vals):
        print(f"  noise contributor {name}: {v * 1e6:.1f} uV rms ({100 * v * v / total_sq:.1f}% of power)")
    figs = {"enc_e": tot.enc_electrons(vn, r10.peak_mv * 1e-3, r10.q_fc * 1e-15),
            "onoise_mv": vn * 1e3, "gain_mv_per_fc": r10.peak_mv / r10.q_fc}

    # TRAILING-EDGE JITTER
    # The slope is taken where the first stage balances before HIT falls, because HIT itself
    # falls ~20 ns later, when OUT may already be in M1's knee.
    vj = read_noise(m.need("jnoise"))["onoise_total"]
    gain = (r40.tot_ns - r10.tot_ns) * 1e-9 / ((r40.q_fc - r10.q_fc) * 1e-15)
    slope, balance_ns = release_slope(r10)
    slope40, balance40_ns = release_slope(r40)
    vthr_ns, vthr_e = tot.jitter(vj, slope, gain)
    vthr40_ns, vthr40_e = tot.jitter(vj, slope40, gain)

    # the ramp's ID/Cf_eff: ID from the ToT gain, Cf_eff from the 40 fC shot's ramp
    idis = 1 / gain
    t40 = r40.cols[next(iter(r40.cols))]
    out40 = waves.column_any(r40.cols, "v(out)", "out")
    cf = idis / tot.ramp_slope(t40, out40, r40.rest_v)
    print(f"  OUT - VTHR noise {vj * 1e3:.4f} mV rms; stage 1 balances {balance_ns:.2f} ns before HIT "
          f"falls, OUT's slope there {slope * 1e-6:.4f} mV/ns against ID/Cf_eff {idis / cf * 1e-6:.4f} mV/ns "
          f"(ID {idis * 1e9:.2f} nA, Cf_eff {cf * 1e15:.1f} fF); ToT gain {gain * 1e-6:.3f} ns/fC")
    print(f"  at 40 fC: stage 1 balances {balance40_ns:.2f} ns before HIT falls, OUT's slope there "
          f"{slope40 * 1e-6:.4f} mV/ns")

    # THE DISCHARGE'S NOISE OVER THE TOT
    # M1 is held off from HIT's rise to its fall, so M2's current noise integrates on Cf over the ToT.
    freq, density = discharge_spectrum(m, idis)
    figs.update({"jitter_vthr_ns": vthr_ns, "jitter_vthr_40_ns": vthr40_ns,
                 "release_slope_ratio": slope * cf / idis, "ramp_id_na": idis * 1e9, "ramp_cf_ff": cf * 1e15})
    for r, suffix, t_ns, t_e in ((r10, "", vthr_ns, vthr_e), (r40, "_40", vthr40_ns, vthr40_e)):
        sigma_q = math.sqrt(tot.charge_variance(freq, density, r.tot_ns * 1e-9))
        figs.update({f"jitter{suffix}_ns": math.hypot(t_ns, sigma_q * gain * 1e9),
                     f"jitter{suffix}_e": math.hypot(t_e, sigma_q / E),
                     f"discharge{suffix}_e": sigma_q / E,
                     f"discharge_floor{suffix}_e": tot.shot_floor_e(r.q_fc * 1e-15)})
        print(f"  {r.q_fc:g} fC: discharge {sigma_q / E:.1f} e- ({sigma_q * gain * 1e9:.3f} ns) over the ToT of "
              f"{r.tot_ns:.1f} ns, floor sqrt(Q/q) {tot.shot_floor_e(r.q_fc * 1e-15):.1f} e-; OUT - VTHR "
              f"{t_e:.1f} e- ({t_ns:.3f} ns)")
    return figs


def release_slope(r: ShotResult) -> tuple[float, float]:
    """(OUT's slope in V/s where stage 1 last balances before HIT falls, how long before HIT falls in ns)."""
    t = r.cols[next(iter(r.cols))]
    out = waves.column_any(r.cols, "v(out)", "out")
    da = waves.column_any(r.cols, "v(xfe.xdisc.da)", "xfe.xdisc.da")
    db = waves.column_any(r.cols, "v(xfe.xdisc.db)", "xfe.xdisc.db")
    rise = r.t0 + r.lead_ns * 1e-9
    fall = rise + r.tot_ns * 1e-9
    balance = tot.last_balance(t, da, db, rise, fall)
    return slope_at(t, out, balance), (fall - balance) * 1e9


LISTING_LINE = re.compile(r"^\s*\d+\s*:\s*([a-z]\.\S+)\s+(.*)$")


def read_listing(path: Path) -> dict[str, list[str]]:
    """Device name -> its words after the name (nodes first), from ngspice's `listing e`."""
    devices = {}
    for ln in path.read_text(errors="replace").splitlines():
        mt = LISTING_LINE.match(ln.lower())
        if mt:
            devices[mt.group(1)] = mt.group(2).split()
    if not devices:
        raise PostError(f"{path} lists no devices")
    return devices


def pair_devices(devices: dict[str, list[str]], gate: str, drain: str) -> list[str]:
    """The M2 pair: every MOS whose gate is GATE with a channel terminal on DRAIN (M2C's fingers),
    and every MOS on GATE with a channel terminal on their other side (M2)."""
    def channel(words):
        return words[0], words[2]

    mos = {n: w for n, w in devices.items() if len(w) >= 4 and w[1] == gate}
    top = [n for n, w in mos.items() if drain in channel(w)]
    inner = {t for n in top for t in channel(mos[n]) if t != drain}
    if not top or not inner or inner & {drain, gate, "0"}:
        raise PostError(f"no M2 pair on gate {gate} and drain {drain}: cascodes {top}, their other side {sorted(inner)}")
    bottom = [n for n, w in mos.items() if n not in top and set(channel(w)) & inner]
    if not bottom:
        raise PostError(f"no M2 under the cascodes {top} on {sorted(inner)}")
    return sorted(top) + sorted(bottom)


def read_probe(path: Path, freq: list[float]) -> list[tuple[complex, complex, complex]]:
    """(OUT, M2's gate, IDIS) at FREQ from one ac run's wrdata."""
    cols = waves.read_wrdata(path)
    check_grid(path, cols[next(iter(cols))], freq)
    parts = [[complex(a, b) for a, b in zip(waves.column(cols, f"re_{n}"), waves.column(cols, f"im_{n}"))]
             for n in ("out", "gate", "idis")]
    return list(zip(*parts))


def check_grid(path: Path, got: list[float], freq: list[float]) -> None:
    if len(got) != len(freq) or any(abs(a - b) > 1e-6 * b for a, b in zip(got, freq)):
        raise PostError(f"{path} is not on the output noise's frequency points")


def discharge_spectrum(m: Manifest, idis: float) -> tuple[list[float], list[float]]:
    """Frequencies and the one-sided density (A^2/Hz) of the discharge's current with M1 held off:
    the M2 pair's own noise at OUT over the transimpedance from IN, and the noise on M2's gate node
    through M2's transconductance. The gate's share is read on the gate node because at rest IDIS's
    noise also reaches M1 through Mrep, and M1 cancels it at IN. The pair's own small share of the
    gate node's noise is counted in both terms."""
    raw, listing = m.need("spectra")
    gate, drain = m.need("pair")
    names, cols = waves.read_raw(raw)
    if names[0] != "frequency":
        raise PostError(f"{raw} does not start with frequency")
    freq = cols[0]
    pair = pair_devices(read_listing(listing), gate, drain)
    pair_out2 = [0.0] * len(freq)
    for dev in pair:
        hits = [k for k, n in enumerate(names) if n.lower() == f"onoise_{dev}"]
        if len(hits) != 1:
            raise PostError(f"{raw} has {len(hits)} spectra of {dev}")
        pair_out2 = [a + b * b for a, b in zip(pair_out2, cols[hits[0]])]

    gcols = waves.read_wrdata(m.need("gnoise"))
    check_grid(m.gnoise, gcols[next(iter(gcols))], freq)
    gate2 = [v * v for v in waves.column(gcols, "onoise_spectrum")]
    at_in, at_gate, at_idis = (read_probe(p, freq) for p in m.need("probes"))
    try:
        density, gm = tot.discharge_density([o for o, _, _ in at_in], at_gate, at_idis, pair_out2, gate2)
    except ValueError as exc:
        raise PostError(str(exc)) from None

    shot = 2 * E * idis
    for k in (0, min(range(len(freq)), key=lambda i: abs(math.log(freq[i] / 1e7)))):
        own = pair_out2[k] / abs(at_in[k][0]) ** 2
        print(f"  discharge noise at {freq[k]:.4g} Hz: {density[k]:.4g} A^2/Hz ({density[k] / shot:.3f} x 2qID), "
              f"the pair's own {own / shot:.3f}, M2's gate {(density[k] - own) / shot:.3f} through {gm[k] * 1e6:.3f} uS")
    print(f"  M2 pair: {', '.join(pair)}")
    return freq, density


def post_powerup(m: Manifest) -> dict[str, float]:
    path, t90 = m.need("settle")
    vdd = m.need("vdd")
    cols = waves.read_wrdata(path)
    t = cols[next(iter(cols))]
    out = waves.column_any(cols, "v(out)", "out")
    hit = waves.column_any(cols, "v(hit)", "hit")
    final = out[-1]
    t_out = waves_settle(t, out, final, 1e-3, t90)
    # the discriminator must be low from some time on, and at the end
    if hit[-1] > 0.3 * vdd:
        raise PostError("HIT is not low at the end of the power-up record")
    t_hit = t90
    for i in range(len(t)):
        if t[i] > t90 and hit[i] > 0.3 * vdd:
            t_hit = t[i]
    t_hit -= t90
    return {"settle_us": max(t_out, t_hit) * 1e6, "out_rest_v": final}


def waves_settle(t, y, final, tol, t_start) -> float:
    try:
        return tot.settle_time(t, y, final, tol, t_start)
    except ValueError as exc:
        raise PostError(str(exc)) from None


def read_ac(path: Path, names: list[str]) -> tuple[list[float], list[list[complex]]]:
    cols = waves.read_wrdata(path)
    f = cols[next(iter(cols))]
    out = []
    for n in names:
        re_, im = waves.column(cols, f"re_{n}"), waves.column(cols, f"im_{n}")
        out.append([complex(a, b) for a, b in zip(re_, im)])
    return f, out


def tian_loop(m: Manifest, extra: list[str]) -> tuple[list[float], list[complex], list[list[complex]]]:
    """(frequencies, loop gain, the first run's columns x, y and EXTRA) from the manifest's two ac runs."""
    f1, f2 = m.need("ac")
    fa, cols = read_ac(f1, ["x", "y"] + extra)
    fb, (il2,) = read_ac(f2, ["il"])
    if len(fa) != len(fb) or any(abs(a - b) > 1e-6 * a for a, b in zip(fa, fb)):
        raise PostError("the two ac runs have different frequency points")
    vx1, vy1 = cols[0], cols[1]
    return fa, [loop.tian(a, b, c) for a, b, c in zip(vx1, vy1, il2)], cols


def post_loop(m: Manifest) -> dict[str, float]:
    fa, t, (_, vy1, vo1) = tian_loop(m, ["out"])
    pm, fc = loop.phase_margin(fa, t)
    gain = abs(vo1[0] / vy1[0])
    figs = {"pm_deg": pm, "ugf_mhz": fc * 1e-6, "gain_db": 20 * math.log10(gain),
            "loop_gain_lf_db": 20 * math.log10(abs(t[0]))}
    for name, mv in m.need("margins"):
        figs[f"margin_{name}_mv"] = mv
    figs["margin_min_mv"] = least_margin(m.margins)
    return figs


def post_shunt(m: Manifest) -> dict[str, float]:
    fa, t, _ = tian_loop(m, [])
    crossings = loop.unity_crossings(fa, t)
    for pm, fc in crossings:
        print(f"  unity crossing at {fc * 1e-6:.4g} MHz: phase margin {pm:.2f} deg")
    pm, f_pm = min(crossings)
    figs = {"pm_deg": pm, "pm_at_mhz": f_pm * 1e-6, "ugf_mhz": crossings[-1][1] * 1e-6,
            "crossings": len(crossings), "loop_gain_lf_db": 20 * math.log10(abs(t[0]))}

    records: dict[Path, dict] = {}
    edges = []
    for path, t_step, t_end in m.need("steps"):
        if path not in records:
            records[path] = waves.read_wrdata(path)
        cols = records[path]
        time = cols[next(iter(cols))]
        ish = waves.column(cols, "ish")
        vtop = waves.column_any(cols, "v(vtop)", "vtop")
        r = loop.step_response(time, ish, t_step, t_end)
        r["vtop_mv"] = 1e3 * tot.largest_move(time, vtop, waves.value_at(time, vtop, t_step), t_step, t_end)
        print(f"  step at {t_step * 1e6:g} us: shunt moves {r['move'] * 1e9:.3f} nA, overshoot "
              f"{r['overshoot_pct']:.2f} %, falls back {r['fallback_pct']:.2f} %, swings {r['swings']}, "
              f"settles to 1 % in {r['settle_s'] * 1e6:.3f} us, VTOP moves {r['vtop_mv']:.3f} mV at most")
        edges.append(r)
    figs.update({"step_overshoot_pct": max(r["overshoot_pct"] for r in edges),
                 "step_fallback_pct": max(r["fallback_pct"] for r in edges),
                 "step_swings": max(r["swings"] for r in edges),
                 "step_settle_us": 1e6 * max(r["settle_s"] for r in edges),
                 "step_move_na": 1e9 * min(abs(r["move"]) for r in edges),
                 "vtop_peak_mv": max(r["vtop_mv"] for r in edges)})
    return figs


def least_margin(margins: list[tuple[str, float]]) -> float:
    """The least saturation margin (DR-1); every device must have one."""
    if not margins:
        raise PostError("no saturation margins")
    names = [n for n, _ in margins]
    if len(set(names)) != len(names):
        raise PostError(f"a margin is given twice: {names}")
    return min(v for _, v in margins)


PILEUPS = {50.0: "pileup_err_pct", 56.0: "pileup56_err_pct"}   # first charge (fC): figure


def post_hold(m: Manifest) -> dict[str, float]:
    """Charges near the threshold give one HIT pulse at most; 10 fC piled up 1.5 us behind
    50 fC, and behind 56 fC, keeps the width it has alone."""
    rs = shots(m)
    report_shots(rs)
    near = [r for r in rs if r.set == "near"]
    if not near:
        raise PostError("the hold bench has no charges near the threshold")
    alone = [r for r in rs if r.set == "alone"]
    if len(alone) != 1:
        raise PostError(f"the hold bench has {len(alone)} 'alone' shots, not one")
    unknown = {r.set for r in rs} - {"near", "alone", "first", "pile"}
    if unknown:
        raise PostError(f"the hold bench has an unknown shot set {sorted(unknown)}")

    # PILE-UPS, A FIRST AND A PILED-UP CHARGE IN ONE RECORD
    records: dict[Path, dict[str, ShotResult]] = {}
    for (s_set, _, _, path, _), r in zip(m.shots, rs):
        if s_set in ("first", "pile"):
            pair = records.setdefault(path, {})
            if s_set in pair:
                raise PostError(f"{path.name} holds two '{s_set}' shots")
            pair[s_set] = r
    piles: dict[float, ShotResult] = {}
    for path, pair in records.items():
        if set(pair) != {"first", "pile"}:
            raise PostError(f"{path.name} holds a '{next(iter(pair))}' shot alone, not a first and a piled-up charge")
        q = pair["first"].q_fc
        if q not in PILEUPS or q in piles:
            raise PostError(f"the pile-up behind {q:g} fC is unexpected or given twice")
        piles[q] = pair["pile"]
        for k, r in pair.items():
            if r.tot_ns is None:
                raise PostError(f"the {k} charge of {r.q_fc:g} fC in {path.name} gave {r.pulses} pulses, not one complete pulse")
    missing = [f"{q:g} fC" for q in PILEUPS if q not in piles]
    if missing:
        raise PostError(f"the hold bench has no pile-up behind {', '.join(missing)}")
    if alone[0].tot_ns is None:
        raise PostError(f"the alone charge of {alone[0].q_fc:g} fC gave {alone[0].pulses} pulses, not one complete pulse")

    tot_alone = alone[0].tot_ns
    figs = {"near_pulses_max": max(r.pulses for r in near),
            "near_fired": sum(1 for r in near if r.pulses > 0)}
    for q, name in PILEUPS.items():
        if piles[q].q_fc != alone[0].q_fc:
            raise PostError(f"the charge piled up behind {q:g} fC is {piles[q].q_fc:g} fC, alone {alone[0].q_fc:g} fC")
        figs[name] = pileup_error_pct(tot_alone, piles[q].tot_ns)
    figs["tot_alone_ns"] = tot_alone
    figs["tot_pile_ns"] = piles[50.0].tot_ns
    figs["tot_pile56_ns"] = piles[56.0].tot_ns
    return figs


def pileup_error_pct(alone_ns: float, pile_ns: float) -> float:
    """How far a piled-up charge's ToT is from its ToT alone, in % of the latter."""
    if not alone_ns > 0 or not pile_ns > 0:
        raise PostError(f"ToT must be positive: {alone_ns} ns alone, {pile_ns} ns piled up")
    return 100 * abs(pile_ns - alone_ns) / alone_ns


def pulses_before_hold(ps: list[tuple[float, float | None]]) -> tuple[int, bool]:
    """(complete HIT pulses, whether HIT is held high at the end of the record)."""
    held = bool(ps) and ps[-1][1] is None
    return (len(ps) - 1 if held else len(ps)), held


def post_steady(m: Manifest) -> dict[str, float]:
    """Steady currents stepped and ramped into the strip: at most one HIT pulse before HIT
    holds, and the current at which it first rises on the slow ramp."""
    vdd = m.need("vdd")
    worst = None
    hold_na = None
    for s, level, t0, path, _ in m.need("shots"):
        cols = waves.read_wrdata(path)
        t = cols[next(iter(cols))]
        hit = waves.column_any(cols, "v(hit)", "hit")
        ps = [p for p in waves.pulses(t, hit, 0.3 * vdd, 0.7 * vdd) if p[0] >= t0]
        count, held = pulses_before_hold(ps)
        if s == "step":
            print(f"  step to {level:g} nA: {count} complete HIT pulses, HIT {'held' if held else 'low'} at the end")
        elif s == "ramp":
            if not held:
                raise PostError(f"HIT does not hold by the ramp's end at {level:g} nA/us")
            hold_na = level * (ps[0][0] - t0) * 1e6
            print(f"  ramp at {level:g} nA/us: {count} complete HIT pulses, HIT first high at {hold_na:.2f} nA")
        else:
            raise PostError(f"the steady bench has an unknown shot set {s!r}")
        worst = count if worst is None else max(worst, count)
    if hold_na is None:
        raise PostError("the steady bench has no ramp")
    return {"steady_pulses_max": worst, "hold_current_na": hold_na}


def integrator_crossings(freq: list[float], t: list[complex]) -> list[tuple[float, float]]:
    """(phase margin in degrees, frequency in Hz) where |T| crosses 1, for a negative-feedback
    loop that may start on an integrator's lag (phase between 0 and -90 deg): the margin is 180 deg
    plus T's phase, unwrapped from the lowest frequency. |T| must start above 1 and end below it."""
    if len(freq) != len(t) or len(freq) < 2:
        raise PostError("the leakage loop's gain needs two equal-length lists of at least two points")
    mags = [abs(x) for x in t]
    if not (mags[0] > 1 > mags[-1]):
        raise PostError("the sweep has not seen the leakage loop's gain cross 1")
    ph = loop.unwrap_deg([math.degrees(cmath.phase(x)) for x in t])
    ph = [p - 360.0 * round(ph[0] / 360.0) for p in ph]
    out = []
    for i in range(1, len(freq)):
        a, b = math.log10(mags[i - 1]), math.log10(mags[i])
        if (a > 0) == (b > 0):
            continue
        frac = a / (a - b)
        lf = math.log10(freq[i - 1]) + frac * (math.log10(freq[i]) - math.log10(freq[i - 1]))
        out.append((180.0 + ph[i - 1] + frac * (ph[i] - ph[i - 1]), 10 ** lf))
    return out


def post_leakloop(m: Manifest) -> dict[str, float]:
    """The leakage loop's margin. Its integrator starts the phase between 0 and -90 deg when the
    feedback is negative, and between +90 and +180 deg when it is positive; a start on the positive
    side is a negative margin."""
    fa, t, _ = tian_loop(m, [])
    start = math.degrees(cmath.phase(t[0]))
    print(f"  loop gain at {fa[0]:g} Hz: {abs(t[0]):.4g}, phase {start:.1f} deg")
    if start > 0:
        print("  the loop's feedback is positive")
        return {"pm_deg": -start, "ugf_khz": 0.0, "crossings": 0, "lf_phase_deg": start}
    crossings = integrator_crossings(fa, t)
    for pm, fc in crossings:
        print(f"  unity crossing at {fc * 1e-3:.4g} kHz: phase margin {pm:.2f} deg")
    pm, _ = min(crossings)
    return {"pm_deg": pm, "ugf_khz": crossings[-1][1] * 1e-3, "crossings": len(crossings),
            "lf_phase_deg": start}


# LCOMP HIGH
# A step's edge is a charge the slow loop cannot catch: HIT may rise, and hold until the rest timer
# releases the loop, which then takes the current. A run passes when HIT is low at the end and OUT
# rests within REST_BAND_V of VTOP.
REST_BAND_V = 1e-3


def post_leaksteady(m: Manifest) -> dict[str, float]:
    """LCOMP high: steps into the strip end with HIT low and OUT back on VTOP; the slow ramp fires nothing."""
    vdd = m.need("vdd")
    unsettled, worst, ramp_pulses = 0, 0, None
    for s, level, t0, path, _ in m.need("shots"):
        cols = waves.read_wrdata(path)
        t = cols[next(iter(cols))]
        hit = waves.column_any(cols, "v(hit)", "hit")
        out = waves.column_any(cols, "v(out)", "out")
        top = waves.column_any(cols, "v(xfe.vtop)", "xfe.vtop")
        ps = [p for p in waves.pulses(t, hit, 0.3 * vdd, 0.7 * vdd) if p[0] >= t0]
        held = hit[-1] > 0.5 * vdd
        off_mv = (out[-1] - top[-1]) * 1e3
        if s == "step":
            bad = held or abs(off_mv) * 1e-3 > REST_BAND_V
            unsettled += bad
            worst = max(worst, len(ps))
            print(f"  step to {level:g} nA: {len(ps)} HIT pulses, HIT {'held' if held else 'low'} at the end, "
                  f"OUT - VTOP {off_mv:+.3f} mV")
        elif s == "ramp":
            ramp_pulses = len(ps)
            print(f"  ramp at {level:g} nA/us: {len(ps)} HIT pulses, OUT - VTOP {off_mv:+.3f} mV at the end")
        else:
            raise PostError(f"the leaksteady bench has an unknown shot set {s!r}")
    if ramp_pulses is None:
        raise PostError("the leaksteady bench has no ramp")
    return {"lcomp_steps_unsettled": unsettled, "lcomp_step_pulses_max": worst, "lcomp_ramp_pulses": ramp_pulses}


BENCHES = {"inl": post_inl, "fire": post_fire, "chain": post_chain, "baseline": post_baseline,
           "enc": post_enc, "powerup": post_powerup, "loop": post_loop,
           "hold": post_hold, "steady": post_steady, "shunt": post_shunt,
           "leaksteady": post_leaksteady, "leakloop": post_leakloop}


def main(argv: list[str] | None = None) -> int:
    ap = argparse.ArgumentParser(description="figures of a KNIT bench from its deck's files")
    ap.add_argument("bench", choices=sorted(BENCHES))
    ap.add_argument("--dir", help="the run folder (default: $SIGNOFF_DIR)")
    args = ap.parse_args(argv)
    folder = args.dir or os.environ.get("SIGNOFF_DIR")
    if not folder:
        print("knit.post: no run folder (--dir or $SIGNOFF_DIR)", file=sys.stderr)
        return 2
    try:
        figs = BENCHES[args.bench](read_manifest(Path(folder)))
    except (PostError, waves.WaveError, ValueError) as exc:
        print(f"knit.post {args.bench}: {exc}", file=sys.stderr)
        return 1
    for name, val in figs.items():
        print(f"{name} = {val:.6g}")
    return 0


if __name__ == "__main__":
    raise SystemExit(main())
