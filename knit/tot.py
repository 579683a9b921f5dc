"""Figures of the ToT transfer from measured numbers; missing or inconsistent input raises ValueError."""
from __future__ import annotations

import math
from dataclasses import dataclass

from knit import waves

E_CHARGE = 1.602176634e-19


def line_fit(x: list[float], y: list[float]) -> tuple[float, float]:
    """Least-squares line y = a + b x; returns (a, b)."""
    if len(x) != len(y) or len(x) < 2:
        raise ValueError("a line fit needs two equal-length lists of at least two points")
    n = len(x)
    mx, my = sum(x) / n, sum(y) / n
    sxx = sum((xi - mx) ** 2 for xi in x)
    if sxx == 0:
        raise ValueError("a line fit needs at least two distinct x values")
    b = sum((xi - mx) * (yi - my) for xi, yi in zip(x, y)) / sxx
    return my - b * mx, b


def inl_pct(charges: list[float], tots: list[float]) -> float:
    """Largest residual of the least-squares line through (charge, ToT), in % of the ToT at
    the largest charge (the specification's INL: eight points 6..50 fC over ToT(50 fC))."""
    for v in list(charges) + list(tots):
        if v is None or not math.isfinite(v):
            raise ValueError("INL input holds a missing or non-finite value")
    a, b = line_fit(charges, tots)
    top = tots[max(range(len(charges)), key=lambda i: charges[i])]
    if top <= 0:
        raise ValueError("ToT at the largest charge must be positive")
    worst = max(abs(t - (a + b * q)) for q, t in zip(charges, tots))
    return 100.0 * worst / top


@dataclass
class Shot:
    """One charge through the channel: the discriminator pulses it gave and the CSA peak."""
    q_fc: float
    pulses: int          # complete HIT pulses seen
    tot_ns: float | None  # width of the single pulse, None unless pulses == 1
    peak_mv: float       # CSA excursion below rest, mV


def fire_figures(shots: list[Shot]) -> dict[str, float]:
    """missed: charges without exactly one pulse; nonmonotonic: steps (in rising charge) where
    ToT does not rise, a step with a missed charge on either side counting as one;
    top_slope_ratio: CSA peak rise per fC from 40 to 50 fC over that from 15 to 25 fC."""
    if not shots:
        raise ValueError("no charges given")
    s = sorted(shots, key=lambda x: x.q_fc)
    if len({x.q_fc for x in s}) != len(s):
        raise ValueError("a charge appears twice")
    missed = sum(1 for x in s if x.pulses != 1)
    nonmono = 0
    for a, b in zip(s, s[1:]):
        if a.pulses != 1 or b.pulses != 1 or a.tot_ns is None or b.tot_ns is None:
            nonmono += 1
        elif not b.tot_ns > a.tot_ns:
            nonmono += 1
    peak = {x.q_fc: x.peak_mv for x in s}
    for q in (15.0, 25.0, 40.0, 50.0):
        if q not in peak:
            raise ValueError(f"top_slope_ratio needs the {q:g} fC point")
    low = (peak[25.0] - peak[15.0]) / 10.0
    high = (peak[50.0] - peak[40.0]) / 10.0
    if low <= 0:
        raise ValueError("the CSA peak does not rise from 15 to 25 fC")
    return {"missed": missed, "nonmonotonic": nonmono, "top_slope_ratio": high / low}


def code_error_lsb(points: list[tuple[float, int, float | None, int | None]], t_clk_ns: float) -> float:
    """The chain's figure: largest |code - analog ToT / clock period| over the charges, each
    point (q_fc, pulses, tot_ns, code). 255 if a charge does not give exactly one pulse and a
    valid code, or if the codes do not rise with charge."""
    if t_clk_ns <= 0:
        raise ValueError("clock period must be positive")
    if not points:
        raise ValueError("no charges given")
    pts = sorted(points, key=lambda p: p[0])
    for q, n, tot, code in pts:
        if n != 1 or tot is None or code is None:
            return 255.0
    codes = [p[3] for p in pts]
    if any(not b > a for a, b in zip(codes, codes[1:])):
        return 255.0
    return max(abs(code - tot / t_clk_ns) for _, _, tot, code in pts)


def enc_electrons(vnoise_rms: float, peak_v: float, q_c: float) -> float:
    """ENC in electrons: output rms noise over the transient charge gain (peak / charge)."""
    if not (vnoise_rms > 0 and math.isfinite(vnoise_rms)):
        raise ValueError(f"output noise must be positive and finite, got {vnoise_rms}")
    if not peak_v > 0:
        raise ValueError(f"the transient peak must be positive, got {peak_v}")
    if not q_c > 0:
        raise ValueError("charge must be positive")
    return vnoise_rms / (peak_v / q_c) / E_CHARGE


def residual_pct(rest: float, extreme: float, later: float) -> float:
    """Distance of the output from its rest at a later time, in % of the peak excursion."""
    exc = abs(extreme - rest)
    if exc == 0:
        raise ValueError("no excursion: the charge did not reach the output")
    return 100.0 * abs(later - rest) / exc


def settle_time(t: list[float], y: list[float], final: float, tol: float, t_start: float) -> float:
    """Time from T_START until Y last leaves final +/- tol (0 if it never does after T_START).
    The record must end inside the band, else it has not settled and this raises."""
    if abs(y[-1] - final) > tol:
        raise ValueError("the record ends outside the band: not settled")
    last = t_start
    for i in range(1, len(t)):
        if t[i] > t_start and abs(y[i - 1] - final) > tol:
            last = max(last, t[i])
    return last - t_start


def largest_move(t: list[float], y: list[float], ref: float, t_start: float, t_end: float) -> float:
    """Largest |y - ref| over t_start..t_end, the samples inside and the two ends interpolated."""
    if not t_end > t_start:
        raise ValueError("the window must end after it starts")
    if len(t) != len(y) or len(t) < 2 or t_start < t[0] or t_end > t[-1]:
        raise ValueError("the window lies outside the record")
    inside = [yi for ti, yi in zip(t, y) if t_start < ti < t_end]
    ends = [waves.value_at(t, y, t_start), waves.value_at(t, y, t_end)]
    return max(abs(v - ref) for v in inside + ends)


def last_balance(t: list[float], a: list[float], b: list[float], t_from: float, t_to: float) -> float:
    """The last time within (T_FROM, T_TO] at which A and B cross (the discriminator's first stage
    balances), interpolated; none raises."""
    if not len(t) == len(a) == len(b) or len(t) < 2:
        raise ValueError("the balance needs three equal-length vectors of at least two points")
    found = None
    for k in range(1, len(t)):
        if t[k] <= t_from or t[k - 1] > t_to:
            continue
        d0, d1 = a[k - 1] - b[k - 1], a[k] - b[k]
        if d0 != d1 and (d0 <= 0 <= d1 or d1 <= 0 <= d0):
            when = t[k - 1] + (t[k] - t[k - 1]) * d0 / (d0 - d1)
            if t_from < when <= t_to:
                found = when
    if found is None:
        raise ValueError(f"the first stage does not balance between {t_from:.4g} and {t_to:.4g} s")
    return found


def ramp_slope(t: list[float], out: list[float], rest: float, high: float = 0.7, low: float = 0.3) -> float:
    """OUT's mean slope on its way back to the rest, from HIGH to LOW of the peak excursion
    under the rest, in V/s."""
    k_low = min(range(len(out)), key=lambda k: out[k])
    peak = rest - out[k_low]
    if not peak > 0:
        raise ValueError("OUT never falls under its rest")
    times = []
    for level in (rest - high * peak, rest - low * peak):
        for k in range(max(k_low, 1), len(t)):
            if out[k - 1] < level <= out[k]:
                times.append(t[k - 1] + (t[k] - t[k - 1]) * (level - out[k - 1]) / (out[k] - out[k - 1]))
                break
        else:
            raise ValueError(f"OUT does not climb back through {level:.4g} V")
    return (high - low) * peak / (times[1] - times[0])


def jitter(noise_rms_v: float, slope_v_per_s: float, gain_s_per_c: float) -> tuple[float, float]:
    """ToT jitter from the noise on OUT - VTHR over OUT's slope at the release: (ns rms, e- rms
    through the ToT gain dToT/dQ)."""
    if not (noise_rms_v > 0 and math.isfinite(noise_rms_v)):
        raise ValueError(f"noise must be positive and finite, got {noise_rms_v}")
    if not slope_v_per_s > 0:
        raise ValueError(f"OUT must rise at the release, got a slope of {slope_v_per_s} V/s")
    if not gain_s_per_c > 0:
        raise ValueError(f"the ToT gain must be positive, got {gain_s_per_c} s/C")
    sigma_t = noise_rms_v / slope_v_per_s
    return sigma_t * 1e9, sigma_t / gain_s_per_c / E_CHARGE


def charge_variance(freq: list[float], density: list[float], length: float) -> float:
    """Variance in C^2 of the charge that a noise current of one-sided DENSITY (A^2/Hz at the
    rising frequencies FREQ) leaves on a capacitor over a window of LENGTH seconds: the integral
    of S(f) |T sinc(pi f T)|^2 df over the points' band. S is taken as a power law between points,
    and every interval is cut fine enough to resolve the sinc's lobes (Simpson's rule)."""
    if len(freq) != len(density) or len(freq) < 2:
        raise ValueError("the density needs two equal-length lists of at least two points")
    if not (length > 0 and math.isfinite(length)):
        raise ValueError(f"the window must be positive, got {length} s")
    if not all(f > 0 and math.isfinite(f) for f in freq) or any(b <= a for a, b in zip(freq, freq[1:])):
        raise ValueError("the frequencies must be positive and rise")
    if not all(s > 0 and math.isfinite(s) for s in density):
        raise ValueError("the density must be positive and finite at every point")
    total = 0.0
    for k in range(1, len(freq)):
        f0, f1, s0 = freq[k - 1], freq[k], density[k - 1]
        power = math.log(density[k] / s0) / math.log(f1 / f0)
        n = 2 * max(4, math.ceil((f1 - f0) * length * 8))
        h = (f1 - f0) / n
        acc = 0.0
        for j in range(n + 1):
            f = f0 + j * h
            weight = (math.sin(math.pi * f * length) / (math.pi * f)) ** 2
            acc += (1 if j in (0, n) else 4 if j % 2 else 2) * s0 * (f / f0) ** power * weight
        total += acc * h / 3
    return total


def shot_floor_e(q_c: float) -> float:
    """The spread in electrons that a constant current's shot noise leaves while it removes Q:
    sqrt(Q/q)."""
    if not (q_c > 0 and math.isfinite(q_c)):
        raise ValueError(f"charge must be positive, got {q_c}")
    return math.sqrt(q_c / E_CHARGE)


def discharge_density(z_in: list[complex], gate_drive: list[tuple[complex, complex, complex]],
                      idis_drive: list[tuple[complex, complex, complex]], pair_out2: list[float],
                      gate_noise2: list[float]) -> tuple[list[float], list[float]]:
    """(density in A^2/Hz, M2's transconductance in S) of the discharge's current with M1 held off,
    at each frequency of the inputs:

        z_in         OUT per unit current into IN at rest
        gate_drive   (OUT, M2's gate, IDIS) for a unit current into M2's gate node
        idis_drive   the same for a unit current into IDIS
        pair_out2    the M2 pair's own noise at OUT, V^2/Hz
        gate_noise2  the noise on M2's gate node, V^2/Hz

    At rest IDIS also drives M1 through Mrep, so OUT alone cannot show what M2's gate passes on.
    The two drives give IN's current as a V(gate) + b V(IDIS), and a is M2's transconductance."""
    n = len(z_in)
    if n < 1 or any(len(v) != n for v in (gate_drive, idis_drive, pair_out2, gate_noise2)):
        raise ValueError("the discharge's inputs need equal, non-zero lengths")
    density, gm = [], []
    for z, (o1, g1, d1), (o2, g2, d2), p2, v2 in zip(z_in, gate_drive, idis_drive, pair_out2, gate_noise2):
        det = g1 * d2 - g2 * d1
        if z == 0 or abs(det) <= 1e-12 * abs(g1 * d2):
            raise ValueError("the drives do not separate M2's gate from IDIS, or IN does not reach OUT")
        if p2 < 0 or v2 < 0:
            raise ValueError("a noise density is negative")
        a = (o1 * d2 - o2 * d1) / (det * z)
        gm.append(abs(a))
        density.append(p2 / abs(z) ** 2 + abs(a) ** 2 * v2)
    return density, gm
