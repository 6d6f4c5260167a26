"""Figures of the logic's OpenROAD flow run from its reports."""

import argparse
import json
import math
import re
import sys
from pathlib import Path

from .measure import MeasureError

CORNERS = ("slow", "fast")
SLACK = re.compile(r"^(\w+) (max|min) (\S+)$")


def route_violations(path):
    """Violations left after detailed routing, from the router's DRC report."""
    if not path.is_file():
        raise MeasureError(f"{path} is missing")
    count = 0
    for line in path.read_text().splitlines():
        if line.startswith("violation type:"):
            count += 1
    return count


def corner_slacks(path):
    """Worst setup (max) and hold (min) slack in ns at each library corner."""
    if not path.is_file():
        raise MeasureError(f"{path} is missing")
    slacks = {}
    for line in path.read_text().splitlines():
        if not line.strip():
            continue
        match = SLACK.match(line.strip())
        if not match:
            raise MeasureError(f"unparsed line in {path}: {line.strip()}")
        corner, kind, value = match.groups()
        try:
            slack = float(value)
        except ValueError as error:
            raise MeasureError(f"slack is not a number in {path}: {value}") from error
        if not math.isfinite(slack):
            raise MeasureError(f"no constrained path at the {corner} corner in {path}")
        if (corner, kind) in slacks:
            raise MeasureError(f"{corner} {kind} is reported twice in {path}")
        slacks[(corner, kind)] = slack
    for corner in CORNERS:
        for kind in ("max", "min"):
            if (corner, kind) not in slacks:
                raise MeasureError(f"{path} has no {kind} slack at the {corner} corner")
    return slacks


def design_area(path):
    """Die area and standard-cell area in um2 from the flow's final metrics."""
    if not path.is_file():
        raise MeasureError(f"{path} is missing")
    try:
        metrics = json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise MeasureError(f"{path} is not JSON: {error}") from None
    areas = {}
    for name, key in (("die_area_um2", "finish__design__die__area"), ("cell_area_um2", "finish__design__instance__area")):
        value = metrics.get(key) if isinstance(metrics, dict) else None
        if not isinstance(value, (int, float)) or not math.isfinite(value) or value <= 0:
            raise MeasureError(f"{path} has no positive {key}")
        areas[name] = float(value)
    if areas["cell_area_um2"] > areas["die_area_um2"]:
        raise MeasureError(f"{path} gives more cell area than die area")
    return areas


def figures(work, design):
    """Figures of one flow run in work/ for the design folder (platform/design/variant)."""
    reports = Path(work) / "reports" / design
    slacks = corner_slacks(reports / "6_corner_slack.rpt")
    result = {"route_violations": route_violations(reports / "5_route_drc.rpt")}
    result.update(design_area(Path(work) / "logs" / design / "6_report.json"))
    result["setup_slack_ns"] = min(slacks[(corner, "max")] for corner in CORNERS)
    result["hold_slack_ns"] = min(slacks[(corner, "min")] for corner in CORNERS)
    for corner in CORNERS:
        result[f"setup_slack_{corner}_ns"] = slacks[(corner, "max")]
        result[f"hold_slack_{corner}_ns"] = slacks[(corner, "min")]
    return result


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m ingaro.flow", description=__doc__)
    parser.add_argument("work", help="WORK_HOME of the flow run")
    parser.add_argument("design", help="platform/design/variant folder under reports/")
    args = parser.parse_args(argv)
    print(f"reading the flow reports in {args.work}", file=sys.stderr)
    try:
        result = figures(args.work, args.design)
    except MeasureError as error:
        print(f"Error: {error}")
        return 1
    for name, value in result.items():
        print(f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
