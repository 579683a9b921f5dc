"""Loop gain by Tian's double injection, and its phase margin."""
from __future__ import annotations

import cmath
import math

from knit import waves


def tian(vx1: complex, vy1: complex, il2: complex) -> complex:
    """Loop gain T = (Tv Ti - 1)/(Tv + Ti + 2), positive real at low frequency for negative
    feedback. The probe sits between the driver side X (IN) and the load side Y (INA). Run 1,
    `Vz Y X ac 1`, gives Tv = -v(X)/v(Y) from VX1 and VY1; run 2, `Iz 0 Y ac 1`, gives
    Ti = (1 - i_l)/i_l from IL2 = i_l = 1 - i(Vz), the current into the load side."""
    if vy1 == 0 or il2 == 0:
        raise ValueError("Tian's probe gave zero at the load side: the probe is not in the loop")
    tv = -vx1 / vy1
    ti = (1 - il2) / il2
    den = tv + ti + 2
    if den == 0:
        raise ValueError("degenerate probe data")
    return (tv * ti - 1) / den


def unwrap_deg(phases: list[float]) -> list[float]:
    out = [phases[0]]
    for p in phases[1:]:
        d = p - out[-1]
        d -= 360.0 * round(d / 360.0)
        out.append(out[-1] + d)
    return out


def loop_phase(freq: list[float], loop: list[complex]) -> tuple[list[float], list[float]]:
    """(|T|, phase of T in degrees) of loop gain LOOP(freq), the phase unwrapped from the lowest
    frequency and shifted to start near 0 (negative feedback: T real positive at low frequency).
    Raises on unequal or short lists, a non-finite point, |T| <= 1 at the lowest frequency, or a
    starting phase more than 90 deg from 0."""
    if len(freq) != len(loop) or len(freq) < 2:
        raise ValueError("a loop gain needs equal-length lists of at least two points")
    if not all(math.isfinite(f) for f in freq) or not all(cmath.isfinite(t) for t in loop):
        raise ValueError("the loop gain holds a non-finite point")
    if any(b <= a for a, b in zip(freq, freq[1:])):
        raise ValueError("the frequencies do not rise")
    mags = [abs(t) for t in loop]
    if mags[0] <= 1:
        raise ValueError("loop gain is below 1 at the lowest frequency")
    ph = unwrap_deg([math.degrees(cmath.phase(t)) for t in loop])
    shift = 360.0 * round(ph[0] / 360.0)
    ph = [p - shift for p in ph]
    if abs(ph[0]) > 90.0:
        raise ValueError(f"loop gain at the lowest frequency has phase {ph[0]:.0f} deg: "
                         "positive feedback, or the probe is the wrong way round")
    return mags, ph


def phase_margin(freq: list[float], loop: list[complex]) -> tuple[float, float]:
    """(phase margin in degrees, crossover frequency in Hz) of loop gain LOOP(freq): the first
    frequency where |T| falls through 1, PM = 180 + phase(T) there (phase unwrapped from the
    lowest frequency, where T is taken as positive real). Raises if |T| never crosses 1 or is
    below 1 at the lowest frequency."""
    mags, ph = loop_phase(freq, loop)
    for i in range(1, len(freq)):
        if mags[i - 1] >= 1 > mags[i]:
            # interpolate in log f / dB
            a, b = 20 * math.log10(mags[i - 1]), 20 * math.log10(mags[i])
            frac = a / (a - b)
            lf = math.log10(freq[i - 1]) + frac * (math.log10(freq[i]) - math.log10(freq[i - 1]))
            p = ph[i - 1] + frac * (ph[i] - ph[i - 1])
            return 180.0 + p, 10 ** lf
    raise ValueError("loop gain never falls through 1 in the swept range")


def unity_crossings(freq: list[float], loop: list[complex]) -> list[tuple[float, float]]:
    """(phase margin in degrees, frequency in Hz) at every frequency where |T| crosses 1, falling
    or rising, lowest first. The margin is T's angle from -1, 180 - |phase| with the phase as
    loop_phase gives it, so it goes negative once the phase has passed -180 (or +180). |T| must
    start above 1 and end below it, else the sweep has not seen the whole loop and this raises."""
    mags, ph = loop_phase(freq, loop)
    if mags[-1] >= 1:
        raise ValueError("loop gain is not below 1 at the highest frequency")
    db = [20 * math.log10(m) if m > 0 else -math.inf for m in mags]
    out = []
    for i in range(1, len(freq)):
        a, b = db[i - 1], db[i]
        if (a > 0) == (b > 0):
            continue
        frac = a / (a - b) if math.isfinite(b) else 0.0
        lf = math.log10(freq[i - 1]) + frac * (math.log10(freq[i]) - math.log10(freq[i - 1]))
        p = ph[i - 1] + frac * (ph[i] - ph[i - 1])
        out.append((180.0 - abs(p), 10 ** lf))
    return out


def step_response(t: list[float], y: list[float], t_step: float, t_end: float,
                  tol_pct: float = 1.0) -> dict[str, float]:
    """Figures of a step response Y(t) from an edge at T_STEP, the record cut at T_END:

        move       the final value less the value at T_STEP (the final value is the mean over
                   the window's last tenth, whose spread must be under half the band)
        overshoot  the farthest excursion past the final value, in % of |move| (0 if none)
        fallback   the largest retreat toward the start from the farthest point reached so
                   far, in % of |move|: 0 for a monotonic settle, overshoot plus undershoot for
                   a ringing one, and it still sees a ring that stays short of the final value
                   because a slow tail carries the rest of the move
        swings     turning points that retrace more than the band, tol_pct % of |move|: 0 for a
                   monotonic settle, 1 for a single overshoot or undershoot, and 2 for a fast
                   overshoot that a slow tail then carries on
        settle     from T_STEP until Y last leaves final +/- the band, in s

    Raises on a short or non-finite record, a window outside it, no move, or a record that has
    not settled by T_END."""
    if len(t) != len(y) or len(t) < 2:
        raise ValueError("a step response needs two equal-length vectors")
    if not all(math.isfinite(v) for v in list(t) + list(y)):
        raise ValueError("the step record holds a non-finite value")
    if not (t[0] <= t_step < t_end <= t[-1]):
        raise ValueError("the step's window lies outside the record")
    if not tol_pct > 0:
        raise ValueError("the band must be positive")
    y0 = waves.value_at(t, y, t_step)
    idx = [i for i, ti in enumerate(t) if t_step < ti <= t_end]
    tail = [y[i] for i in idx if t[i] >= t_end - 0.1 * (t_end - t_step)]
    if len(idx) < 10 or len(tail) < 3:
        raise ValueError("the step's window holds too few points")
    final = sum(tail) / len(tail)
    move = final - y0
    if abs(move) <= 1e-6 * max(abs(v) for v in y):
        raise ValueError("the step does not move the response")
    band = abs(move) * tol_pct / 100
    if max(tail) - min(tail) > 0.5 * band:
        raise ValueError("the response has not settled by the window's end")
    sign = 1.0 if move > 0 else -1.0
    ys = [y[i] for i in idx]
    overshoot = max(0.0, max((v - final) * sign for v in ys)) / abs(move) * 100

    fallback, reached = 0.0, 0.0
    for v in ys:
        progress = (v - y0) / move
        reached = max(reached, progress)
        fallback = max(fallback, reached - progress)

    swings, direction, ext = 0, 0, y0
    for v in ys:
        if direction == 0:
            if abs(v - y0) > band:
                direction, ext = (1 if v > y0 else -1), v
        elif (v - ext) * direction > 0:
            ext = v
        elif (ext - v) * direction > band:
            swings, direction, ext = swings + 1, -direction, v

    # the band's edge crossed for the last time, interpolated after the last point outside it
    outside = [i for i in idx if abs(y[i] - final) > band]
    last = t_step
    if outside:
        i = outside[-1]
        if i + 1 < len(t):
            a, b = abs(y[i] - final) - band, abs(y[i + 1] - final) - band
            last = t[i] + a / (a - b) * (t[i + 1] - t[i])
        else:
            last = t[i]
    return {"move": move, "overshoot_pct": overshoot, "fallback_pct": 100 * fallback,
            "swings": swings, "settle_s": last - t_step}
