"""The model bench: model/knit_core.va against the extracted core (signoff command)."""
from __future__ import annotations

import math
import re
import sys
from dataclasses import asdict, dataclass, replace
from pathlib import Path

from knit import waves
from knit.trim import ROOT, Session, TrimError, deck, signoff_env, trim_tt

Q_CAL = 25.0                # fC, the pulse that gives Cf_eff and the rise
# The switch's source node droops while HOLD is high, and returns a charge that grows with the
# hold's length, so the balances are taken on pulses of the model row's lengths.
Q_BALANCE = (15.0, 25.0)    # fC, the charge balances that give eta and the hold's charge
Q_TEST = (10.0, 40.0)       # fC, where the model is held to the transistors
Q_FLOOR = 100.0             # fC, past the CSA's clipping
DC_STOP, DC_STEP = 100e-9, 0.5e-9
DC_FINE = 200               # steps of the second DC sweep, across the knee's far end
KNEE_FIT = (0.002, 0.150)   # V of x = rest - OUT used in the knee's fit
X_OFF = 0.3                 # V under the rest, where M1 carries ~1e-4 of ID, so the DC current there is ID
RAMP = (0.7, 0.35)          # fractions of the peak excursion that bound the ramp's slope
T0 = 20e-9                  # s, the charge's start in the trim bench's deck
PULSE_STEP = 4              # every 4th point of the pulse goes into its fit
SHOLD = 0.01                # V, the width of the model's step in its logic pins (shold)
THOLD = 5e-9                # s, the model's time to pass the hold's charge (thold)
HELD = 0.99                 # HOLD's level above which M1 counts as cut
EDGE = 5e-9                 # s, how far HOLD's edges may trail HIT's
TLOOP = 4e-6                # s, the leakage loop's time constant (crossover ~40 kHz), the model's tl
LOOP_SHIFT = 2e-3           # V, how far OUT's rest may move once the leakage loop is reset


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
    qhold: float = 0.0    # C
    thold: float = THOLD  # s
    shold: float = SHOLD  # V
    il: float = 0.0       # A, the strip's DC leakage
    tl: float = TLOOP     # s

    def model_line(self, name: str) -> str:
        values = " ".join(f"{k}={v:.6g}" for k, v in asdict(self).items())
        return f".model {name} knit_core_model {values}"


# FITS

def knee_fit(x: list[float], i: list[float], idis: float | None = None) -> tuple[float, float, float]:
    """ID and a of i = ID (1 - exp(-x/a)) by least squares over a log grid of a (0.5 mV to
    0.5 V, 0.2% steps), ID in closed form at each a, or held at IDIS when given. Returns (ID, a,
    rms residual)."""
    if len(x) != len(i) or len(x) < 3:
        raise ModelError(f"the knee's fit needs at least 3 points, got {len(x)}")
    if any(v <= 0 for v in x):
        raise ModelError("the knee's fit takes points below the rest only (x > 0)")
    held = idis
    best = None
    a = 0.5e-3
    while a < 0.5:
        f = [knee(v, a) for v in x]
        idis = held if held is not None else sum(fi * ii for fi, ii in zip(f, i)) / sum(fi * fi for fi in f)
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


def current_at(i: list[float], x: list[float], level: float) -> float:
    """The DC sweep's current I where OUT first stands LEVEL under its rest (X), interpolated."""
    for k in range(1, len(x)):
        if x[k - 1] < level <= x[k]:
            return i[k - 1] + (i[k] - i[k - 1]) * (level - x[k - 1]) / (x[k] - x[k - 1])
    raise ModelError(f"the DC sweep never takes OUT {1e3 * level:.4g} mV under its rest")


def far_current(i: list[float], x: list[float], level: float) -> float:
    """current_at on the far end's fine DC sweep, less its first point. That point's op starts
    from the rest's nodes, ~0.15 V away, and can end on ngspice's pseudo-transient; every later
    one starts from its neighbour. Up to its first crossing of LEVEL, x must rise with the current
    (within 0.1 mV), so a point off the channel's own curve raises."""
    if len(i) != len(x) or len(i) < 3:
        raise ModelError(f"the far end's sweep needs at least 3 points, got {len(i)}")
    i, x = i[1:], x[1:]
    for k in range(1, len(x)):
        if x[k] < x[k - 1] - 1e-4:
            raise ModelError(f"OUT rises {1e3 * (x[k - 1] - x[k]):.3g} mV at {i[k]:.5g} A in the far end's sweep")
        if x[k - 1] < level <= x[k]:
            break
    return current_at(i, x, level)


def crossing(t: list[float], y: list[float], level: float, t_start: float, rising: bool) -> float:
    """The first time after T_START that y crosses LEVEL in the given direction, interpolated."""
    for k in range(1, len(t)):
        if t[k] <= t_start:
            continue
        y0, y1 = y[k - 1] - level, y[k] - level
        if (rising and y0 < 0 <= y1) or (not rising and y0 > 0 >= y1):
            return t[k - 1] + (t[k] - t[k - 1]) * y0 / (y0 - y1)
    raise ModelError(f"no {'rising' if rising else 'falling'} crossing of {level:.4g} after {t_start:.4g} s")


def ramp_slope(t: list[float], out: list[float], vrest: float, held: list[float]) -> float:
    """ID/Cf_eff in V/s from the recovery after a charge while HOLD cuts M1 (HELD, its level at
    each point): OUT rises straight from x1 to x2 below its rest (RAMP, fractions of the peak
    excursion). A window that HOLD does not cover throughout would read the knee, so it raises."""
    if len(held) != len(t):
        raise ModelError(f"HOLD's record has {len(held)} points against OUT's {len(t)}")
    t_low, v_low = min(zip(t, out), key=lambda p: p[1])
    peak = vrest - v_low
    if not peak > 0:
        raise ModelError("OUT never falls below its rest")
    x1, x2 = RAMP[0] * peak, RAMP[1] * peak
    t1 = crossing(t, out, vrest - x1, t_low, rising=True)
    t2 = crossing(t, out, vrest - x2, t1, rising=True)
    inside = [h for tk, h in zip(t, held) if t1 <= tk <= t2]
    if not inside or min(inside) < HELD:
        raise ModelError(f"HOLD does not cut M1 over the ramp's window {t1:.4g}..{t2:.4g} s")
    return (x1 - x2) / (t2 - t1)


def discharged(t: list[float], out: list[float], vrest: float, idis: float, a: float,
               held: list[float]) -> float:
    """The charge that the model's discharge takes over a pulse that returns to its rest, the
    integral of ID k dt on the transistors' OUT, with k = 1 where HOLD cuts M1 (HELD, its level
    at each point). Cf dV/dt = -eta i_in - i_hold + ID k makes it eta Q + the hold's charge."""
    if len(held) != len(t):
        raise ModelError(f"HOLD's record has {len(held)} points against OUT's {len(t)}")
    if abs(out[-1] - vrest) > 0.01 * (vrest - min(out)):
        raise ModelError(f"OUT ends {1e3 * (vrest - out[-1]):.3g} mV from its rest: the pulse is not over")
    total = 0.0
    for k in range(1, len(t)):
        x = vrest - 0.5 * (out[k] + out[k - 1])
        total += idis * held_knee(x, a, 0.5 * (held[k] + held[k - 1])) * (t[k] - t[k - 1])
    return total


def charge_line(balances: dict[float, float]) -> tuple[float, float]:
    """(eta, the hold's charge in C) from the charge that two pulses discharge, {Q: charge} in C:
    the slope and the intercept of the line through them."""
    if len(balances) != 2:
        raise ModelError(f"the charge line takes two pulses, got {len(balances)}")
    (q1, b1), (q2, b2) = sorted(balances.items())
    if not 0 < q1 < q2:
        raise ModelError(f"the charge line needs two positive charges, got {q1:.4g} and {q2:.4g} C")
    eta = (b2 - b1) / (q2 - q1)
    qhold = b1 - eta * q1
    if not eta > 0:
        raise ModelError(f"the charge balances give eta = {eta:.4g}")
    if qhold < 0:
        raise ModelError(f"the charge balances give a negative hold charge ({qhold:.4g} C)")
    return eta, qhold


def knee(x: float, a: float) -> float:
    """k(x) = 1 - exp(-x/a) below the rest, its tangent x/a above it, as in the model."""
    return -math.expm1(-x / a) if x >= 0 else x / a


def hold_level(v_hold: float, vdd: float, width: float = SHOLD) -> float:
    """How far HOLD cuts M1, 0 to 1: the model's smooth step about half the supply."""
    return 0.5 * (1 + math.tanh((v_hold - 0.5 * vdd) / (2 * width)))


def rest_drop(idis: float, il: float, a: float, lcomp: bool) -> float:
    """How far OUT rests under VREST with the leakage IL: 0 with LCOMP high, where the sink takes
    IL, and a ln(ID/(ID - IL)) with LCOMP low, where M1 carries ID - IL."""
    if not (idis > 0 and a > 0):
        raise ModelError(f"no knee with ID = {idis:.4g} A and a = {a:.4g} V")
    if not 0 <= il < idis:
        raise ModelError(f"a leakage of {il:.4g} A leaves M1 no rest current out of ID = {idis:.4g} A")
    return 0.0 if lcomp else a * math.log(idis / (idis - il))


def held_knee(x: float, a: float, h: float) -> float:
    """The share of ID that discharges Cf with M1 cut to 1 - H: h + (1 - h) k(x), as in the model."""
    return h + (1 - h) * knee(x, a)


def resample(t: list[float], y: list[float], dt: float, n: int) -> list[float]:
    """Y at 0, DT, ... (N points), linear between samples and held beyond the record's ends."""
    out = []
    j = 0
    for step in range(n):
        now = step * dt
        while j + 1 < len(t) and t[j + 1] <= now:
            j += 1
        if now <= t[0] or j + 1 >= len(t):
            out.append(y[0] if now <= t[0] else y[-1])
        else:
            out.append(y[j] + (y[j + 1] - y[j]) * (now - t[j]) / (t[j + 1] - t[j]))
    return out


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


def pulse_response(p: Params, times: list[float], q: float, t0: float,
                   hold: tuple[list[float], list[float]] | None = None, dt: float = 0.2e-9,
                   lcomp: bool = True) -> list[float]:
    """OUT of the model's equation at TIMES for charge Q at T0, by explicit Euler steps of DT.
    HOLD, (times, level 0 to 1), is the hold to drive the model with; none leaves M1 on. With
    LCOMP the sink stays at the leakage, as LHOLD holds it through a pulse; without it there is none."""
    steps = int(times[-1] / dt) + 2
    held = resample(hold[0], hold[1], dt, steps) if hold else [0.0] * steps
    sink = p.il if lcomp else 0.0
    u = w = p.vrest - rest_drop(p.id, p.il, p.a, lcomp)
    r = 0.0
    out: list[float] = []
    j = 0
    for n in range(steps):
        now = n * dt
        while j < len(times) and times[j] <= now:
            out.append(w)
            j += 1
        h = held[n]
        k = held_knee(p.vrest - w, p.a, h)
        leak = p.qhold * h * (h - r) / p.thold
        u += dt * (-p.eta * charge_current(now, q, t0) - p.il + sink - leak + p.id * k) / p.cf
        w += dt * (u - w) / p.tau
        r += dt * (h - r) / p.thold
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


def pulse_fit(p: Params, t: list[float], out: list[float], q: float, t0: float,
              hold: tuple[list[float], list[float]] | None = None) -> tuple[float, float, float]:
    """Cf_eff within 10% of P.cf, and the rise tau (5 to 150 ns), by least squares of the
    model's pulse against OUT, the model driven by the same HOLD. Returns (cf, tau, rms error in V)."""
    if len(t) != len(out) or len(t) < 10:
        raise ModelError(f"the pulse fit needs a waveform, got {len(t)} points")

    def error(cf: float, tau: float) -> float:
        model_out = pulse_response(replace(p, cf=cf, tau=tau), t, q, t0, hold)
        return sum((m - o) ** 2 for m, o in zip(model_out, out)) / len(out)

    def best_tau(cf: float) -> float:
        return golden(lambda tau: error(cf, tau), 5e-9, 150e-9, 16)

    cf = golden(lambda c: error(c, best_tau(c)), 0.9 * p.cf, 1.1 * p.cf, 14)
    tau = golden(lambda tau: error(cf, tau), 5e-9, 150e-9, 20)
    for value, lo, hi, name in ((cf, 0.9 * p.cf, 1.1 * p.cf, "Cf_eff"), (tau, 5e-9, 150e-9, "tau")):
        if not lo * 1.01 < value < hi * 0.99:
            raise ModelError(f"the pulse fit's {name} ends at the edge of its range ({value:.4g})")
    return cf, tau, math.sqrt(error(cf, tau))


def held_width(hit: list[tuple[float, float | None]], hold: list[tuple[float, float | None]],
               edge: float = EDGE) -> tuple[float, float]:
    """(HIT's width, HOLD's width) in s for one charge, given each one's pulses as
    knit.waves.pulses gives them. HOLD must rise and fall once, each edge within EDGE after
    HIT's: a hold that did not follow HIT would leave the knee in the ToT."""
    if len(hit) != 1 or hit[0][1] is None:
        raise ModelError(f"expected one complete HIT pulse, saw {len(hit)}")
    if len(hold) != 1 or hold[0][1] is None:
        raise ModelError(f"expected one complete HOLD pulse within HIT's, saw {len(hold)}")
    (h0, h1), (g0, g1) = hit[0], hold[0]
    if not (0 <= g0 - h0 <= edge and 0 <= g1 - h1 <= edge):
        raise ModelError(f"HOLD ({g0:.4g}..{g1:.4g} s) does not follow HIT ({h0:.4g}..{h1:.4g} s)")
    return h1 - h0, g1 - g0


def tot_err_pct(model_ns: dict[float, float], transistor_ns: dict[float, float]) -> float:
    """The largest |model - transistors| / transistors over the charges, in %."""
    if set(model_ns) != set(transistor_ns) or not model_ns:
        raise ModelError(f"charges differ: model {sorted(model_ns)}, transistors {sorted(transistor_ns)}")
    for q, v in transistor_ns.items():
        if not v > 0:
            raise ModelError(f"the transistors' ToT at {q:g} fC is {v:.4g} ns")
    return max(abs(model_ns[q] - transistor_ns[q]) / transistor_ns[q] * 100 for q in model_ns)


# DECKS

# the Verilog-A module's ports, in its order; VSH is joined to VTOP outside the core
MODEL_PORTS = ("IN", "INA", "OUT", "VREST", "IDIS", "VTOP", "HOLD", "LCOMP", "LHOLD", "POR",
               "VBP", "VBPC", "VBN", "VBNC", "VDDA", "VSSA")


def core_ports(text: str | None = None) -> list[str]:
    """knit_core's ports from cells/knit_core.spice (or TEXT); each of the model's must be there."""
    if text is None:
        text = (ROOT / "cells" / "knit_core.spice").read_text()
    m = re.search(r"^\.subckt\s+knit_core\s+([^\n]*(?:\n\+[^\n]*)*)", text, re.I | re.M)
    if not m:
        raise ModelError("cells/knit_core.spice has no .subckt knit_core line")
    ports = [p.upper() for p in m.group(1).replace("\n+", " ").split()]
    missing = [p for p in MODEL_PORTS if p not in ports]
    if missing:
        raise ModelError(f"knit_core has no port {', '.join(missing)} for the model")
    return ports


def transistor_deck(header: Path, netlist: Path, code: int) -> str:
    text = deck(header, netlist, code)
    if not text.rstrip().endswith(".end") or "t0=20n" not in text:
        raise ModelError("the trim bench's deck no longer ends in .end with its charge at 20 ns")
    # a bench current into the strip's middle for the DC sweep, off in the transients
    return text.rstrip()[:-4] + "IX 0 mid dc 0\n.end\n"


def swap_frontend(text: str, frontend: Path) -> str:
    """A deck of the trim bench with FRONTEND included in place of cells/knit_frontend.spice."""
    original = str(ROOT / "cells" / "knit_frontend.spice")
    if original not in text:
        raise ModelError("the trim bench's deck does not include cells/knit_frontend.spice")
    return text.replace(original, str(frontend))


def knee_frontend(source: str) -> str:
    """The front end's text with the core's HOLD and LCOMP on VSSA, so M1's switch stays closed
    and the leakage loop, which would take the sweep's current as leakage, is reset."""
    ports = core_ports()
    lines = source.splitlines()
    found = [k for k, ln in enumerate(lines)
             if ln.split() and ln.split()[0][0] in "xX" and ln.split()[-1].lower() == "knit_core"]
    if len(found) != 1:
        raise ModelError(f"the front end has {len(found)} knit_core instances, not one")
    words = lines[found[0]].split()
    if len(words) != len(ports) + 2:
        raise ModelError("the front end's knit_core instance does not match the core's ports")
    for pin in ("HOLD", "LCOMP"):
        words[1 + ports.index(pin)] = words[1 + ports.index("VSSA")]
    lines[found[0]] = " ".join(words)
    return "\n".join(lines) + "\n"


def knee_deck(header: Path, netlist: Path, code: int, folder: Path) -> str:
    """The channel of the transistor deck with M1's switch held closed and the leakage loop reset,
    for the knee's DC sweep: in the channel the hold cuts M1 once HIT rises, and a DC sweep finds
    no rest past that."""
    source = (ROOT / "cells" / "knit_frontend.spice").read_text()
    (folder / "frontend_knee.spice").write_text(knee_frontend(source))
    return swap_frontend(transistor_deck(header, netlist, code), folder / "frontend_knee.spice")


def model_deck(header: Path, netlist: Path, code: int, folder: Path, params: Params) -> str:
    """The same channel with the model in the core's place."""
    source = (ROOT / "cells" / "knit_frontend.spice").read_text()
    core_line = re.compile(r"^(X\S+\s.*\s)knit_core(\s*(;.*)?)$", re.M | re.I)
    if len(core_line.findall(source)) != 1:
        raise ModelError("cells/knit_frontend.spice has no single knit_core instance")
    (folder / "frontend_model.spice").write_text(core_line.sub(r"\1knit_core_model\2", source))
    text = deck(header, netlist, code)
    osdi = ROOT / "build" / "model" / "knit_core.osdi"
    if not osdi.is_file():
        raise ModelError(f"{osdi} is missing: run `make model`")
    wrapper = "\n".join([
        f".subckt knit_core_model {' '.join(core_ports())}",
        f"N1 {' '.join(MODEL_PORTS)} knit_core_fit",
        ".ends knit_core_model",
        params.model_line("knit_core_fit"),
        ""])
    hold_wired(source)
    text = swap_frontend(text, folder / "frontend_model.spice")
    return text.rstrip()[:-4] + wrapper + ".end\n"


def op_nodesets(lines: list[str]) -> list[str]:
    """A .nodeset line for every node that ngspice's `print all` lists after an op (LINES),
    leaving out device-internal nodes and branch currents (names with #)."""
    found = []
    for ln in lines:
        m = re.match(r"^\s*(\S+)\s+=\s+(\S+)\s*$", ln)
        if not m:
            continue
        name, value = m.groups()
        try:
            volts = float(value)
        except ValueError:
            raise ModelError(f"the op printed a garbled value: {ln!r}") from None
        if not math.isfinite(volts):
            raise ModelError(f"the op printed {ln!r}")
        if "#" not in name:
            found.append(f".nodeset v({name})={volts:.9g}")
    if not found:
        raise ModelError("the op printed no node voltages")
    return found


def with_rest(folder: Path, text: str, vdd: float, code: int, name: str) -> str:
    """TEXT with every node set to the rest that an op finds at CODE with no charge.
    On the channel with the leakage mode ngspice's own op often fails: gmin and source stepping
    fail, and its pseudo-transient, at its default 100 ns step, ends with HIT high at rest (tt)
    or stops (ss_cold). At a 10 ns step it reaches the rest, and from its nodes every later op
    converges at once, which settled() checks."""
    s = Session(folder, text, vdd, log_name=f"{name}_op")
    try:
        out = s.command(f"alterparam code={code}", "alterparam qin=0", "reset", "optran 1 1 1 10n 10u 0",
                        "op", "print all")
    finally:
        s.close()
    return text.rstrip()[:-4] + "\n".join(op_nodesets(out)) + "\n.end\n"


def settled(out: list[str], what: str) -> list[str]:
    """OUT, an analysis' output, unless its op fell back to ngspice's pseudo-transient, whose end
    need not be the rest."""
    if any("Transient op started" in ln for ln in out):
        raise ModelError(f"the op of {what} did not converge from the rest's nodes")
    return out


def instance_nodes(source: str, cell: str) -> list[str]:
    """The nodes of the one instance of CELL in a netlist's text (no continuation lines)."""
    found = [ln.split()[1:-1] for ln in source.splitlines()
             if ln.split() and ln.split()[0][0] in "xX" and ln.split()[-1].lower() == cell.lower()]
    if len(found) != 1:
        raise ModelError(f"the front end has {len(found)} instances of {cell}, not one")
    return [n.upper() for n in found[0]]


def hold_wired(source: str) -> None:
    """The core's HOLD and the discriminator's HOLD on one net of the front end."""
    disc = (ROOT / "cells" / "knit_disc.spice").read_text()
    m = re.search(r"^\.subckt\s+knit_disc\s+(.*)$", disc, re.I | re.M)
    if not m or "HOLD" not in m.group(1).upper().split():
        raise ModelError("cells/knit_disc.spice has no knit_disc with a port HOLD")
    disc_ports = m.group(1).upper().split()
    ports = core_ports()
    core, dsc = instance_nodes(source, "knit_core"), instance_nodes(source, "knit_disc")
    if len(core) != len(ports) or len(dsc) != len(disc_ports):
        raise ModelError("the front end's core or discriminator instance does not match its ports")
    if core[ports.index("HOLD")] != dsc[disc_ports.index("HOLD")]:
        raise ModelError("the front end does not wire the discriminator's HOLD to the core's")


# BLOCK SIMULATIONS

def shot(s: Session, q_fc: float, code: int, name: str) -> dict[str, list[float]]:
    """A charge of Q_FC at CODE, OUT, HIT, HOLD and VDDA into NAME, run to 300 ns + q/(30 nA)
    past the charge (as the trim bench's ToT)."""
    (s.folder / name).unlink(missing_ok=True)
    stop = 20e-9 + 300e-9 + q_fc * 1e-15 / 30e-9
    settled(s.transient(q_fc, code, ["set wr_singlescale", "set wr_vecnames",
                                     f"wrdata {name} v(out) v(hit) v(xfe.hold) v(vdda)"],
                        stop=f"{stop * 1e9:.0f}n"), f"the {q_fc:g} fC shot")
    return waves.read_wrdata(s.folder / name)


def tot_ns(s: Session, q_fc: float, code: int, side: str) -> tuple[float, float]:
    """(HIT's width, HOLD's width) in ns for a charge of Q_FC, its record named after SIDE."""
    cols = shot(s, q_fc, code, f"{side}_{q_fc:g}fc.dat")
    t = cols[next(iter(cols))]
    level = (0.3 * s.vdd, 0.7 * s.vdd)
    hit = waves.pulses(t, waves.column_any(cols, "v(hit)", "hit"), *level)
    hold = waves.pulses(t, waves.column_any(cols, "v(xfe.hold)", "xfe.hold"), *level)
    width, held = held_width(hit, hold)
    return width * 1e9, held * 1e9


def dc_sweep(s: Session, folder: Path, name: str, start: float, stop: float, step: float,
             vrest: float, check: bool = True) -> tuple[list[float], list[float]]:
    """The bench current into the strip from START to STOP, and x = rest - OUT at each step.
    With CHECK, an op that fell back to the pseudo-transient raises."""
    (folder / name).unlink(missing_ok=True)
    out = s.command("set wr_singlescale", "set wr_vecnames", f"dc ix {start:.6g} {stop:.6g} {step:.6g}",
                    f"wrdata {name} v(out)")
    if check:
        settled(out, "the DC sweep")
    cols = waves.read_wrdata(folder / name)
    return cols[next(iter(cols))], [vrest - v for v in waves.column_any(cols, "v(out)", "out")]


def rest(s: Session, code: int) -> tuple[float, float, float]:
    """(OUT, VTOP, IN) at the operating point with no charge."""
    out = settled(s.command(f"alterparam code={code}", "alterparam qin=0", "reset", "op",
                            "let vrest = v(out)", "let vtop = v(xfe.vtop)", "let vin = v(in)",
                            "print vrest", "print vtop", "print vin"), "the rest")
    return tuple(s.value(out, n) for n in ("vrest", "vtop", "vin"))


def knee_params(k: Session, code: int, folder: Path, vrest: float) -> tuple[float, float, float, float]:
    """(ID, a, rms residual, shift) from DC sweeps of the channel with M1's switch closed and the
    leakage loop reset (KNEE). ID is M2's current at VREST, OUT's rest with the loop running,
    which lies SHIFT (V) above the rest of the sweeps."""
    knee_rest = rest(k, code)[0]
    shift = vrest - knee_rest
    if abs(shift) > LOOP_SHIFT:
        raise ModelError(f"OUT's rest moves {1e3 * shift:.3g} mV once the core's HOLD and LCOMP are tied to VSSA")
    i_dc, x = dc_sweep(k, folder, "dc.dat", 0.0, DC_STOP, DC_STEP, knee_rest)
    # A DC step where HIT flips can land on a false solution with OUT at the rail, so the far
    # end is looked for only above the last current that holds OUT on the knee.
    near = max(ii for ii, xx in zip(i_dc, x) if xx <= KNEE_FIT[1])
    far = [ii for ii, xx in zip(i_dc, x) if xx >= X_OFF and ii > near]
    if not far:
        raise ModelError(f"the DC sweep to {DC_STOP:g} A does not take OUT {X_OFF:g} V under its rest")
    far = min(far)
    i_fine, x_fine = dc_sweep(k, folder, "dc_far.dat", near, far, (far - near) / DC_FINE, knee_rest, check=False)
    pts = [(xx, ii) for xx, ii in zip(x, i_dc) if KNEE_FIT[0] <= xx <= KNEE_FIT[1]]
    idis, a, rms = knee_fit([p[0] for p in pts], [p[1] for p in pts], far_current(i_fine, x_fine, X_OFF))
    return rest_current(idis, a, shift), a, rms, shift


def rest_current(idis: float, a: float, shift: float) -> float:
    """M2's current with the leakage loop running and no leakage: M1's current at OUT's rest,
    SHIFT (V) above the rest where M2 carries IDIS with the loop reset, on that knee."""
    if not (idis > 0 and a > 0):
        raise ModelError(f"no knee with ID = {idis:.4g} A and a = {a:.4g} V")
    return idis * (1 - knee(-shift, a))


def levels(cols: dict[str, list[float]]) -> list[float]:
    """HOLD's level (0 to 1) at each point of a record with v(xfe.hold) and v(vdda)."""
    hold = waves.column_any(cols, "v(xfe.hold)", "xfe.hold")
    vdd = waves.column_any(cols, "v(vdda)", "vdda")
    return [hold_level(h, d) for h, d in zip(hold, vdd)]


def block_params(s: Session, code: int, folder: Path, knee: tuple[float, float]) -> tuple[Params, float]:
    """Every parameter but the knee's (KNEE, ID and a) from the channel as it is."""
    vrest, vtop, vin = rest(s, code)
    idis, a = knee

    # at DC the whole loop gives way past ID, so the floor comes from a charge past clipping
    out = settled(s.transient(Q_FLOOR, code, ["meas tran vlow min v(out)", "print vlow"],
                              stop=f"{(20e-9 + Q_FLOOR * 1e-15 / 30e-9) * 1e9:.0f}n"), "the floor's shot")
    vfloor = s.value(out, "vlow")

    # PULSES, EACH FIT DRIVEN BY THE TRANSISTORS' OWN HOLD
    records, balances = {}, {}
    for q in Q_BALANCE:
        cols = shot(s, q, code, f"cal_{q:g}fc.dat")
        t, v = cols[next(iter(cols))], waves.column_any(cols, "v(out)", "out")
        records[q] = (t, v, levels(cols))
        balances[q * 1e-15] = discharged(t, v, vrest, idis, a, records[q][2])
    eta, qhold = charge_line(balances)

    t, v, held = records[Q_CAL]
    cf = idis / ramp_slope(t, v, vrest, held)
    first = Params(id=idis, cf=cf, eta=eta, a=a, tau=20e-9, vrest=vrest, vtop=vtop, vin=vin, vfloor=vfloor,
                   qhold=qhold)
    cf, tau, rms = pulse_fit(first, t[::PULSE_STEP], v[::PULSE_STEP], Q_CAL * 1e-15, T0, (t, held))
    return replace(first, cf=cf, tau=tau), rms


def main() -> int:
    try:
        folder, header, netlist, vdd = signoff_env()
        code = trim_tt()

        text = with_rest(folder, transistor_deck(header, netlist, code), vdd, code, "transistors")
        s = Session(folder, text, vdd, log_name="transistors")
        try:
            vrest = rest(s, code)[0]
            text = with_rest(folder, knee_deck(header, netlist, code, folder), vdd, code, "knee")
            k = Session(folder, text, vdd, log_name="knee")
            try:
                idis, a, knee_rms, shift = knee_params(k, code, folder, vrest)
            finally:
                k.close()
            params, pulse_rms = block_params(s, code, folder, (idis, a))
            tr = {q: tot_ns(s, q, code, "transistors") for q in Q_TEST}
        finally:
            s.close()

        text = with_rest(folder, model_deck(header, netlist, code, folder, params), vdd, code, "model")
        m = Session(folder, text, vdd, log_name="model")
        try:
            mo = {q: tot_ns(m, q, code, "model") for q in Q_TEST}
        finally:
            m.close()
        err = tot_err_pct({q: v[0] for q, v in mo.items()}, {q: v[0] for q, v in tr.items()})
    except (ModelError, TrimError, OSError, ValueError, waves.WaveError) as exc:
        print(f"knit.model: {exc}", file=sys.stderr)
        return 1

    print("  model parameters from block simulations of the core: " + ", ".join(
        f"{k} {v:.5g}" for k, v in asdict(params).items()))
    for q in Q_TEST:
        print(f"  {q:g} fC: ToT {tr[q][0]:.2f} ns on transistors (HOLD {tr[q][1]:.2f} ns), "
              f"{mo[q][0]:.2f} ns on the model (HOLD {mo[q][1]:.2f} ns)")
    print(f"tot_err_pct = {err:.4g}")
    gain = (mo[Q_TEST[1]][0] - mo[Q_TEST[0]][0]) / (Q_TEST[1] - Q_TEST[0])
    print(f"model_tot_gain_ns_per_fc = {gain:.5g}")
    print(f"model_id_na = {params.id * 1e9:.5g}")
    print(f"model_cf_ff = {params.cf * 1e15:.5g}")
    print(f"model_eta = {params.eta:.5g}")
    print(f"model_knee_mv = {params.a * 1e3:.5g}")
    print(f"model_rise_ns = {params.tau * 1e9:.5g}")
    print(f"model_hold_fc = {params.qhold * 1e15:.5g}")
    print(f"model_knee_rms_na = {knee_rms * 1e9:.4g}")
    print(f"model_loop_shift_mv = {shift * 1e3:.4g}")
    print(f"model_pulse_rms_mv = {pulse_rms * 1e3:.4g}")
    return 0


if __name__ == "__main__":
    raise SystemExit(main())
