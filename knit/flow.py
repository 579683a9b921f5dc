"""Figures of the counter's stock OpenROAD flow from its own reports; a missing or garbled report raises ValueError."""
from __future__ import annotations

import json
import math
import re
import sys
from pathlib import Path

CORNERS = ("slow", "fast")
LOGS = Path("logs/ihp-sg13g2/knit_counter/base")
ROUTE_COUNTS = ("detailedroute__route__drc_errors", "detailedroute__antenna__violating__nets")
SLACK = re.compile(r"^worst slack (max|min)\b(.*)$", re.M)
CORNER = re.compile(r"^corner: (\S+)\s*$", re.M)


def violations(metrics: dict) -> int:
    """Routing DRC and antenna violations of the final routing, from the detailed router's metrics."""
    total = 0
    for key in ROUTE_COUNTS:
        count = metrics.get(key)
        if type(count) is not int or count < 0:
            raise ValueError(f"route metrics: {key} is missing or not a count ({count!r})")
        total += count
    return total


def corner_slacks(text: str, corner: str) -> tuple[float, float]:
    """Worst setup and hold slack in ns from one corner's timing session."""
    named = CORNER.findall(text)
    if named != [corner]:
        raise ValueError(f"the timing log names corners {named}, not {corner} alone")
    slack: dict[str, float] = {}
    for check, rest in SLACK.findall(text):
        if check in slack:
            raise ValueError(f"{corner}: two 'worst slack {check}' lines")
        try:
            value = float(rest)
        except ValueError:
            raise ValueError(f"{corner}: 'worst slack {check}' is followed by {rest.strip()!r}") from None
        if not math.isfinite(value):
            raise ValueError(f"{corner}: worst slack {check} is {value}: nothing was timed")
        slack[check] = value
    missing = {"max", "min"} - slack.keys()
    if missing:
        raise ValueError(f"{corner}: no 'worst slack {' '.join(sorted(missing))}' line")
    return slack["max"], slack["min"]


def worst(slacks: dict[str, tuple[float, float]]) -> tuple[float, float]:
    """Worst setup and worst hold slack over the corners."""
    if sorted(slacks) != sorted(CORNERS):
        raise ValueError(f"slacks for {sorted(slacks)}, not for {sorted(CORNERS)}")
    return min(s for s, _ in slacks.values()), min(h for _, h in slacks.values())


def read(path: Path) -> str:
    if not path.is_file():
        raise ValueError(f"{path} is missing")
    return path.read_text()


def figures(work: Path) -> tuple[dict[str, tuple[float, float]], dict[str, float]]:
    """Per-corner slacks and the bench's figures from a flow's work folder."""
    logs = work / LOGS
    metrics = json.loads(read(logs / "5_2_route.json"))
    if not isinstance(metrics, dict):
        raise ValueError("the route metrics are not a JSON object")
    slacks = {c: corner_slacks(read(logs / f"counter_sta_{c}.log"), c) for c in CORNERS}
    setup, hold = worst(slacks)
    return slacks, {"violations": violations(metrics), "setup_slack_ns": setup, "hold_slack_ns": hold}


def main(argv: list[str]) -> int:
    if len(argv) != 2:
        print("usage: python3 -m knit.flow WORK_FOLDER", file=sys.stderr)
        return 2
    try:
        slacks, result = figures(Path(argv[1]))
    except ValueError as exc:
        print(f"knit.flow: {exc}", file=sys.stderr)
        return 1
    for corner, (setup, hold) in slacks.items():
        print(f"  {corner}: setup slack {setup:g} ns, hold slack {hold:g} ns")
    for name, value in result.items():
        print(f"{name} = {value:g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
