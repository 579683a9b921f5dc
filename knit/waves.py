"""Reading ngspice waveform files and measuring edges, peaks and levels on them."""
from __future__ import annotations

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
