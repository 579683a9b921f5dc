"""The model bench: model/knit_core.va against the extracted core (signoff command)."""
from __future__ import annotations

import math
import re
import sys
from dataclasses import asdict, dataclass, replace
from pathlib import Path

from knit import waves
from knit.trim import ROOT, Session, TrimError, deck, signoff_env, trim_tt

Q_CAL = 25.0            # fC, the pulse that gives Cf_eff, eta and the rise
Q_TEST = (10.0, 40.0)   # fC, where the model is held to the transistors
Q_FLOOR = 100.0         # fC, past the CSA's clipping
DC_STOP, DC_STEP = 100e-9, 0.5e-9
KNEE_FIT = (0.002, 0.150)   # V of x = rest - OUT used in the knee's fit
RAMP = (0.7, 0.35)          # fractions of the peak excursion that bound the ramp's slope
T0 = 20e-9                  # s, the charge's start in the trim bench's deck
PULSE_STEP = 4              # every 4th point of the pulse goes into its fit


class ModelError(RuntimeError):
    pass


@dataclass
class Params:
    id: float        # A
    cf: float        # F, effective
    eta: float
    a: float         # V
    tau: float       # s
    vrest: float     # V
    vtop: float
    vin: float
    vfloor: float

    def model_line(self, name: str) -> str:
        values = " ".join(f"{k}={v:.6g}" for k, v in asdict(self).items())
        return f".model {name} knit_core_model {values}"


# FITS

def knee_fit(x: list[float], i: list[float]) -> tuple[float, float, float]:
    """ID and a of i = ID (1 - exp(-x/a)) by least squares over a log grid of a (0.5 mV to
    0.5 V, 0.2% steps), ID in closed form at each a. Returns (ID, a, rms residual)."""
    if len(x) != len(i) or len(x) < 3:
        raise ModelError(f"the knee's fit needs at least 3 points, got {len(x)}")
    if any(v <= 0 for v in x):
        raise ModelError("the knee's fit takes points below the rest only (x > 0)")
    best = None
    a = 0.5e-3
    while a < 0.5:
        f = [knee(v, a) for v in x]
        idis = sum(fi * ii for fi, ii in zip(f, i)) / sum(fi * fi for fi in f)
        err = sum((ii - idis * fi) ** 2 for fi, ii in zip(f, i))
        if best is None or err < best[2]:
            best = (idis, a, err)
        a *= 1.002
    idis, a, err = best
    if not idis > 0:
        raise ModelError(f"the knee's fit gives a discharge current of {idis:.3g} A")
    if a <= 0.5e-3 * 1.002 or a >= 0.5 / 1.002:
        raise ModelError(f"the knee's fit ends at the edge of its range (a = {a:.3g} V)")
    return idis, a, math.sqrt(err / len(x))


def crossing(t: list[float], y: list[float], level: float, t_start: float, rising: bool) -> float:
    """The first time after T_START that y crosses LEVEL in the given direction, interpolated."""
    for k in range(1, len(t)):
        if t[k] <= t_start:
            continue
        y0, y1 = y[k - 1] - level, y[k] - level
        if (rising and y0 < 0 <= y1) or (not rising and y0 > 0 >= y1):
            return t[k - 1] + (t[k] - t[k - 1]) * y0 / (y0 - y1)
    raise ModelError(f"no {'rising' if rising else 'falling'} crossing of {level:.4g} after {t_start:.4g} s")


def ramp_slope(t: list[float], out: list[float], vrest: float, a: float) -> float:
    """ID/Cf_eff in V/s from the recovery after a charge: OUT rises from x1 to x2 below its rest
    (RAMP, fractions of the peak excursion) in a time that the knee's law fixes,
    t2 - t1 = a (ln(e^(x1/a) - 1) - ln(e^(x2/a) - 1)) / S."""
    t_low, v_low = min(zip(t, out), key=lambda p: p[1])
    peak = vrest - v_low
    if not peak > 0:
        raise ModelError("OUT never falls below its rest")
    x1, x2 = RAMP[0] * peak, RAMP[1] * peak
    t1 = crossing(t, out, vrest - x1, t_low, rising=True)
    t2 = crossing(t, out, vrest - x2, t1, rising=True)
    span = a * (math.log(math.expm1(x1 / a)) - math.log(math.expm1(x2 / a)))
    return span / (t2 - t1)


def charge_gain(t: list[float], out: list[float], vrest: float, idis: float, a: float, q: float) -> float:
    """eta from the charge balance of one pulse: integrated over a pulse that returns to its
    rest, Cf dV/dt = -eta i_in + ID k(x) gives eta Q = the integral of ID k(x) dt."""
    if not q > 0:
        raise ModelError(f"the charge must be positive, got {q}")
    if abs(out[-1] - vrest) > 0.01 * (vrest - min(out)):
        raise ModelError(f"OUT ends {1e3 * (vrest - out[-1]):.3g} mV from its rest: the pulse is not over")
    total = 0.0
    for k in range(1, len(t)):
        x = vrest - 0.5 * (out[k] + out[k - 1])
        total += idis * knee(x, a) * (t[k] - t[k - 1])
    return total / q


def knee(x: float, a: float) -> float:
    """k(x) = 1 - exp(-x/a) below the rest, its tangent x/a above it, as in the model."""
    return -math.expm1(-x / a) if x >= 0 else x / a


def charge_current(t: float, q: float, t0: float) -> float:
    """The bench's charge: constant for 60 ns with 1 ns edges from T0, area Q."""
    level = q / 60e-9
    if t <= t0 or t >= t0 + 61e-9:
        return 0.0
    if t < t0 + 1e-9:
        return level * (t - t0) / 1e-9
    if t <= t0 + 60e-9:
        return level
    return level * (t0 + 61e-9 - t) / 1e-9


def pulse_response(p: Params, times: list[float], q: float, t0: float, dt: float = 0.2e-9) -> list[float]:
    """OUT of the model's equation at TIMES for charge Q at T0, by explicit Euler steps of DT."""
    u = w = p.vrest
    out: list[float] = []
    j = 0
    for n in range(int(times[-1] / dt) + 2):
        now = n * dt
        while j < len(times) and times[j] <= now:
            out.append(w)
            j += 1
        u += dt * (-p.eta * charge_current(now, q, t0) + p.id * knee(p.vrest - w, p.a)) / p.cf
        w += dt * (u - w) / p.tau
    return out


def golden(f, lo: float, hi: float, steps: int) -> float:
    """The minimum of a unimodal F on [LO, HI] by golden-section search."""
    g = (math.sqrt(5) - 1) / 2
    c1, c2 = hi - g * (hi - lo), lo + g * (hi - lo)
    f1, f2 = f(c1), f(c2)
    for _ in range(steps):
        if f1 < f2:
            hi, c2, f2 = c2, c1, f1
            c1 = hi - g * (hi - lo)
            f1 = f(c1)
        else:
            lo, c1, f1 = c1, c2, f2
            c2 = lo + g * (hi - lo)
            f2 = f(c2)
    return 0.5 * (lo + hi)


def pulse_fit(p: Params, t: list[float], out: list[float], q: float, t0: float) -> tuple[float, float, float]:
    """Cf_eff within 10% of P.cf, and the rise tau (5 to 150 ns), by least squares of the
    model's pulse against OUT. Returns (cf, tau, rms error in V)."""
    if len(t) != len(out) or len(t) < 10:
        raise ModelError(f"the pulse fit needs a waveform, got {len(t)} points")

    def error(cf: float, tau: float) -> float:
        model_out = pulse_response(replace(p, cf=cf, tau=tau), t, q, t0)
        return sum((m - o) ** 2 for m, o in zip(model_out, out)) / len(out)

    def best_tau(cf: float) -> float:
        return golden(lambda tau: error(cf, tau), 5e-9, 150e-9, 16)

    cf = golden(lambda c: error(c, best_tau(c)), 0.9 * p.cf, 1.1 * p.cf, 14)
    tau = golden(lambda tau: error(cf, tau), 5e-9, 150e-9, 20)
    for value, lo, hi, name in ((cf, 0.9 * p.cf, 1.1 * p.cf, "Cf_eff"), (tau, 5e-9, 150e-9, "tau")):
        if not lo * 1.01 < value < hi * 0.99:
            raise ModelError(f"the pulse fit's {name} ends at the edge of its range ({value:.4g})")
    return cf, tau, math.sqrt(error(cf, tau))


def tot_err_pct(model_ns: dict[float, float], transistor_ns: dict[float, float]) -> float:
    """The largest |model - transistors| / transistors over the charges, in %."""
    if set(model_ns) != set(transistor_ns) or not model_ns:
        raise ModelError(f"charges differ: model {sorted(model_ns)}, transistors {sorted(transistor_ns)}")
    for q, v in transistor_ns.items():
        if not v > 0:
            raise ModelError(f"the transistors' ToT at {q:g} fC is {v:.4g} ns")
    return max(abs(model_ns[q] - transistor_ns[q]) / transistor_ns[q] * 100 for q in model_ns)


# DECKS

def transistor_deck(header: Path, netlist: Path, code: int) -> str:
    text = deck(header, netlist, code)
    if not text.rstrip().endswith(".end") or "t0=20n" not in text:
        raise ModelError("the trim bench's deck no longer ends in .end with its charge at 20 ns")
    # a bench current into the strip's middle for the DC sweep, off in the transients
    return text.rstrip()[:-4] + "IX 0 mid dc 0\n.end\n"


def model_deck(header: Path, netlist: Path, code: int, folder: Path, params: Params) -> str:
    """The same channel with the model in the core's place."""
    source = (ROOT / "cells" / "knit_frontend.spice").read_text()
    core_line = re.compile(r"^(X\S+\s.*\s)knit_core(\s*(;.*)?)$", re.M | re.I)
    if len(core_line.findall(source)) != 1:
        raise ModelError("cells/knit_frontend.spice has no single knit_core instance")
    (folder / "frontend_model.spice").write_text(core_line.sub(r"\1knit_core_model\2", source))
    text = deck(header, netlist, code)
    original = str(ROOT / "cells" / "knit_frontend.spice")
    if original not in text:
        raise ModelError("the trim bench's deck does not include cells/knit_frontend.spice")
    osdi = ROOT / "build" / "model" / "knit_core.osdi"
    if not osdi.is_file():
        raise ModelError(f"{osdi} is missing: run `make model`")
    wrapper = "\n".join([
        ".subckt knit_core_model IN INA OUT VREST IDIS VTOP VBP VBPC VBN VBNC VDDA VSSA",
        "N1 IN INA OUT VREST IDIS VTOP VBP VBPC VBN VBNC VDDA VSSA knit_core_fit",
        ".ends knit_core_model",
        params.model_line("knit_core_fit"),
        ""])
    text = text.replace(original, str(folder / "frontend_model.spice"))
    return text.rstrip()[:-4] + wrapper + ".end\n"


# BLOCK SIMULATIONS

def block_params(s: Session, code: int, folder: Path) -> tuple[Params, dict[str, float]]:
    out = s.command(f"alterparam code={code}", "alterparam qin=0", "reset", "op",
                    "let vrest = v(out)", "let vtop = v(xfe.vtop)", "let vin = v(in)",
                    "print vrest", "print vtop", "print vin")
    vrest, vtop, vin = (s.value(out, n) for n in ("vrest", "vtop", "vin"))

    (folder / "dc.dat").unlink(missing_ok=True)
    s.command("set wr_singlescale", "set wr_vecnames", f"dc ix 0 {DC_STOP:g} {DC_STEP:g}",
              "wrdata dc.dat v(out)")
    cols = waves.read_wrdata(folder / "dc.dat")
    i_dc = cols[next(iter(cols))]
    v_dc = waves.column_any(cols, "v(out)", "out")
    x = [vrest - v for v in v_dc]
    pts = [(xx, ii) for xx, ii in zip(x, i_dc) if KNEE_FIT[0] <= xx <= KNEE_FIT[1]]
    idis, a, rms = knee_fit([p[0] for p in pts], [p[1] for p in pts])
    if not vrest - min(v_dc) > KNEE_FIT[1]:
        raise ModelError(f"the DC sweep to {DC_STOP:g} A stays within {KNEE_FIT[1]:g} V of the rest")

    # at DC the whole loop gives way past ID, so the floor comes from a charge past clipping
    out = s.transient(Q_FLOOR, code, ["meas tran vlow min v(out)", "print vlow"],
                      stop=f"{(20e-9 + Q_FLOOR * 1e-15 / 30e-9) * 1e9:.0f}n")
    vfloor = s.value(out, "vlow")

    (folder / "cal.dat").unlink(missing_ok=True)
    stop = 20e-9 + 300e-9 + Q_CAL * 1e-15 / 30e-9
    s.transient(Q_CAL, code, ["set wr_singlescale", "set wr_vecnames", "wrdata cal.dat v(out)"],
                stop=f"{stop * 1e9:.0f}n")
    cols = waves.read_wrdata(folder / "cal.dat")
    t, v = cols[next(iter(cols))], waves.column_any(cols, "v(out)", "out")
    cf = idis / ramp_slope(t, v, vrest, a)
    eta = charge_gain(t, v, vrest, idis, a, Q_CAL * 1e-15)

    first = Params(id=idis, cf=cf, eta=eta, a=a, tau=20e-9, vrest=vrest, vtop=vtop, vin=vin, vfloor=vfloor)
    cf, tau, rms_pulse = pulse_fit(first, t[::PULSE_STEP], v[::PULSE_STEP], Q_CAL * 1e-15, T0)
    return replace(first, cf=cf, tau=tau), {"knee_rms_na": rms * 1e9, "pulse_rms_mv": rms_pulse * 1e3}


def main() -> int:
    try:
        folder, header, netlist, vdd = signoff_env()
        code = trim_tt()

        s = Session(folder, transistor_deck(header, netlist, code), vdd, log_name="transistors")
        try:
            params, fit = block_params(s, code, folder)
            tr = {q: s.tot_ns(q, code) for q in Q_TEST}
        finally:
            s.close()

        m = Session(folder, model_deck(header, netlist, code, folder, params), vdd, log_name="model")
        try:
            mo = {q: m.tot_ns(q, code) for q in Q_TEST}
        finally:
            m.close()
        err = tot_err_pct(mo, tr)
    except (ModelError, TrimError, OSError, ValueError, waves.WaveError) as exc:
        print(f"knit.model: {exc}", file=sys.stderr)
        return 1

    print("  model parameters from block simulations of the extracted core: " + ", ".join(
        f"{k} {v:.5g}" for k, v in asdict(params).items()))
    for q in Q_TEST:
        print(f"  {q:g} fC: ToT {tr[q]:.2f} ns on transistors, {mo[q]:.2f} ns on the model")
    print(f"tot_err_pct = {err:.4g}")
    print(f"model_tot_gain_ns_per_fc = {(mo[Q_TEST[1]] - mo[Q_TEST[0]]) / (Q_TEST[1] - Q_TEST[0]):.5g}")
    print(f"model_id_na = {params.id * 1e9:.5g}")
    print(f"model_cf_ff = {params.cf * 1e15:.5g}")
    print(f"model_eta = {params.eta:.5g}")
    print(f"model_knee_mv = {params.a * 1e3:.5g}")
    print(f"model_rise_ns = {params.tau * 1e9:.5g}")
    print(f"model_knee_rms_na = {fit['knee_rms_na']:.4g}")
    print(f"model_pulse_rms_mv = {fit['pulse_rms_mv']:.4g}")
    return 0


if __name__ == "__main__":
    raise SystemExit(main())
