"""Reading ngspice waveform files and measuring edges, peaks and levels on them."""
from __future__ import annotations

import math
from array import array
from pathlib import Path


class WaveError(ValueError):
    """A waveform file or a measurement on it that cannot give a true answer."""


def read_wrdata(path: str | Path) -> dict[str, list[float]]:
    """Columns of an ngspice `wrdata` file written with wr_singlescale and wr_vecnames.

    The first line names the columns (the scale first). Every later line must have one number
    per column."""
    p = Path(path)
    if not p.is_file():
        raise WaveError(f"waveform file {p} is missing")
    lines = [ln.split() for ln in p.read_text().splitlines() if ln.strip()]
    if len(lines) < 3:
        raise WaveError(f"waveform file {p} has fewer than two data rows")
    names = lines[0]
    if len(set(names)) != len(names):
        raise WaveError(f"waveform file {p} repeats a column name: {names}")
    cols: dict[str, list[float]] = {n: [] for n in names}
    for k, row in enumerate(lines[1:], start=2):
        if len(row) != len(names):
            raise WaveError(f"{p} line {k}: {len(row)} fields, expected {len(names)}")
        try:
            vals = [float(v) for v in row]
        except ValueError as exc:
            raise WaveError(f"{p} line {k}: not a number ({exc})") from None
        for n, v in zip(names, vals):
            cols[n].append(v)
    t = cols[names[0]]
    if any(b < a for a, b in zip(t, t[1:])):
        raise WaveError(f"{p}: the scale {names[0]} is not monotonic")
    return cols


def read_raw(path: str | Path) -> tuple[list[str], list[list[float]]]:
    """(names, columns) of a real ngspice binary rawfile (`write` with filetype=binary).

    Names keep their order and may repeat, because some compiled models give two noise parts one
    name. The header's counts must match the data exactly."""
    p = Path(path)
    if not p.is_file():
        raise WaveError(f"rawfile {p} is missing")
    data = p.read_bytes()
    mark = data.find(b"Binary:\n")
    if mark < 0:
        raise WaveError(f"{p} is not a binary rawfile (no 'Binary:' line)")
    lines = data[:mark].decode("ascii", errors="replace").splitlines()
    head = {}
    for k, ln in enumerate(lines):
        if ln == "Variables:":
            variables = lines[k + 1:]
            break
        key, _, val = ln.partition(":")
        head[key.strip().lower()] = val.strip()
    else:
        raise WaveError(f"{p} has no 'Variables:' line")
    if head.get("flags", "").split() != ["real"]:
        raise WaveError(f"{p}: only real data is read, the flags are {head.get('flags')!r}")
    try:
        nvars, npoints = int(head["no. variables"]), int(head["no. points"])
    except (KeyError, ValueError):
        raise WaveError(f"{p}: the header has no variable or point count") from None
    names = []
    for ln in variables:
        fields = ln.strip("\t").split("\t")
        if len(fields) < 3 or not fields[0].isdigit() or int(fields[0]) != len(names):
            raise WaveError(f"{p}: cannot read the variable line {ln!r}")
        names.append(fields[1])
    if len(names) != nvars or nvars < 2 or npoints < 2:
        raise WaveError(f"{p}: {len(names)} variables listed, {nvars} and {npoints} points in the header")
    values = array("d")
    body = data[mark + len(b"Binary:\n"):]
    if len(body) != 8 * nvars * npoints:
        raise WaveError(f"{p}: {len(body)} bytes of data, expected {8 * nvars * npoints}")
    values.frombytes(body)  # ngspice writes the host's own doubles
    if not all(math.isfinite(v) for v in values):
        raise WaveError(f"{p} holds a value that is not finite")
    return names, [list(values[k::nvars]) for k in range(nvars)]


def column(cols: dict[str, list[float]], name: str) -> list[float]:
    """A column by name, matched without regard to case (ngspice lowers node names)."""
    for key, val in cols.items():
        if key.lower() == name.lower():
            return val
    raise WaveError(f"no column {name!r} (have {sorted(cols)})")


def column_any(cols: dict[str, list[float]], *names: str) -> list[float]:
    """The first of NAMES that the file has (a node's v(name), or a vector made with let)."""
    for n in names:
        for key, val in cols.items():
            if key.lower() == n.lower():
                return val
    raise WaveError(f"none of the columns {names} (have {sorted(cols)})")


def pulses(t: list[float], y: list[float], low: float, high: float) -> list[tuple[float, float | None]]:
    """High pulses of a logic-like signal, with hysteresis: a pulse starts when y rises
    through HIGH after being below LOW, and ends when it falls through LOW. Returns
    (start, end) pairs, end None for a pulse still high at the end of the record. Times are
    those of the mid level (low+high)/2 nearest before each switching point."""
    if not low < high:
        raise ValueError("pulses needs low < high")
    if len(t) != len(y) or len(t) < 2:
        raise WaveError("pulses needs two equal-length vectors of at least two points")
    mid = 0.5 * (low + high)
    state = y[0] >= high
    if not state and y[0] > low:
        state = False
    out: list[tuple[float, float | None]] = []
    start = t[0] if state else None
    last_mid = t[0]
    for i in range(1, len(t)):
        a, b = y[i - 1], y[i]
        if (a - mid) * (b - mid) <= 0 and a != b:
            last_mid = t[i - 1] + (mid - a) / (b - a) * (t[i] - t[i - 1])
        if not state and b >= high:
            state, start = True, last_mid
        elif state and b <= low:
            state = False
            out.append((start, last_mid))
    if state:
        out.append((start, None))
    return out


def value_at(t: list[float], y: list[float], when: float) -> float:
    """y at time WHEN, linearly interpolated; outside the record raises."""
    if not t or when < t[0] or when > t[-1]:
        raise WaveError(f"time {when} outside the record {t[0] if t else None}..{t[-1] if t else None}")
    for i in range(1, len(t)):
        if t[i] >= when:
            if t[i] == t[i - 1]:
                return y[i]
            return y[i - 1] + (when - t[i - 1]) / (t[i] - t[i - 1]) * (y[i] - y[i - 1])
    return y[-1]


def extreme(t: list[float], y: list[float], t0: float, t1: float, kind: str) -> tuple[float, float]:
    """(time, value) of the minimum ('min') or maximum ('max') of y within [t0, t1]."""
    if kind not in ("min", "max"):
        raise ValueError("kind must be 'min' or 'max'")
    pts = [(ti, yi) for ti, yi in zip(t, y) if t0 <= ti <= t1]
    if not pts:
        raise WaveError(f"no points within {t0}..{t1}")
    pick = min if kind == "min" else max
    return pick(pts, key=lambda p: p[1])
