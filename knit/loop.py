"""Loop gain by Tian's double injection, and its phase margin."""
from __future__ import annotations

import cmath
import math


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


def phase_margin(freq: list[float], loop: list[complex]) -> tuple[float, float]:
    """(phase margin in degrees, crossover frequency in Hz) of loop gain LOOP(freq): the first
    frequency where |T| falls through 1, PM = 180 + phase(T) there (phase unwrapped from the
    lowest frequency, where T is taken as positive real). Raises if |T| never crosses 1 or is
    below 1 at the lowest frequency."""
    if len(freq) != len(loop) or len(freq) < 2:
        raise ValueError("phase_margin needs equal-length lists")
    mags = [abs(t) for t in loop]
    if mags[0] <= 1:
        raise ValueError("loop gain is below 1 at the lowest frequency")
    ph = unwrap_deg([math.degrees(cmath.phase(t)) for t in loop])
    # start the unwrapped phase near 0 (negative feedback: T real positive at low frequency)
    shift = 360.0 * round(ph[0] / 360.0)
    ph = [p - shift for p in ph]
    if abs(ph[0]) > 90.0:
        raise ValueError(f"loop gain at the lowest frequency has phase {ph[0]:.0f} deg: "
                         "positive feedback, or the probe is the wrong way round")
    for i in range(1, len(freq)):
        if mags[i - 1] >= 1 > mags[i]:
            # interpolate in log f / dB
            a, b = 20 * math.log10(mags[i - 1]), 20 * math.log10(mags[i])
            frac = a / (a - b)
            lf = math.log10(freq[i - 1]) + frac * (math.log10(freq[i]) - math.log10(freq[i - 1]))
            p = ph[i - 1] + frac * (ph[i] - ph[i - 1])
            return 180.0 + p, 10 ** lf
    raise ValueError("loop gain never falls through 1 in the swept range")
