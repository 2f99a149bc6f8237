"""Figures of the sequencer's OpenROAD run"""

import argparse
import json
import math
import re
import sys
from pathlib import Path

RESULT_PATH = Path("sky130hd/seq/base")
CORNERS = ("slow", "fast")
CHECKS = ("setup", "hold")

# The router writes one entry of these lines for each violation, and nothing when clean.
DRC_ENTRY = re.compile(r"^violation type: \S")
DRC_DETAIL = re.compile(r"^\s+(srcs|bbox|comment)\b")
SLACK_LINE = re.compile(r"^corner (\S+) (setup|hold) slack (\S+) ns$")


class FlowError(Exception):
    pass


def route_violations(report_path):
    """Violations left in the router's final DRC report."""
    path = Path(report_path)
    if not path.is_file():
        raise FlowError(f"{path}: no routing DRC report")
    count = 0
    for number, line in enumerate(path.read_text().splitlines(), 1):
        if DRC_ENTRY.match(line):
            count += 1
        elif line.strip() and not DRC_DETAIL.match(line):
            raise FlowError(f"{path}:{number}: unreadable line {line.strip()[:60]!r}")
    return count


def route_metrics(metrics_path):
    """Routing DRC and antenna counts from the route step's metrics."""
    path = Path(metrics_path)
    if not path.is_file():
        raise FlowError(f"{path}: no route metrics")
    try:
        metrics = json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise FlowError(f"{path}: unreadable metrics ({error})") from None
    counts = {}
    for key in ("detailedroute__route__drc_errors", "detailedroute__antenna__violating__nets"):
        value = metrics.get(key) if isinstance(metrics, dict) else None
        if not isinstance(value, int) or isinstance(value, bool) or value < 0:
            raise FlowError(f"{path}: {key} is missing or not a count ({value!r})")
        counts[key] = value
    return counts["detailedroute__route__drc_errors"], counts["detailedroute__antenna__violating__nets"]


def violations(report_path, metrics_path):
    """Routing DRC plus antenna violations; the report and the metrics must agree."""
    drc = route_violations(report_path)
    metrics_drc, antenna = route_metrics(metrics_path)
    if drc != metrics_drc:
        raise FlowError(f"the DRC report lists {drc} violations and the route metrics {metrics_drc}")
    return drc, antenna


def corner_slacks(log_path, corner):
    """Setup and hold slack in ns that the timing script printed for one corner."""
    path = Path(log_path)
    if not path.is_file():
        raise FlowError(f"{path}: no timing log for the {corner} corner")
    found = {}
    for line in path.read_text().splitlines():
        match = SLACK_LINE.match(line.strip())
        if not match:
            continue
        name, check, text = match.groups()
        if name != corner:
            raise FlowError(f"{path}: a slack of corner {name} in the log of {corner}")
        if check in found:
            raise FlowError(f"{path}: two {check} slacks at {corner}")
        try:
            value = float(text)
        except ValueError:
            value = math.nan
        # An unconstrained design reports an infinite slack, which must not pass.
        if not math.isfinite(value):
            raise FlowError(f"{path}: unreadable {check} slack {text!r}")
        found[check] = value
    for check in CHECKS:
        if check not in found:
            raise FlowError(f"{path}: no {check} slack at {corner}")
    return found


def worst_slack(slacks):
    """Smallest slack over corners and checks: {corner: {check: ns}}."""
    values = [ns for checks in slacks.values() for ns in checks.values()]
    if not values:
        raise FlowError("no slack to judge")
    return min(values)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m zammux.flow_report")
    parser.add_argument("work", help="the flow's work folder")
    arguments = parser.parse_args(argv)
    work = Path(arguments.work)
    try:
        drc, antenna = violations(work / "reports" / RESULT_PATH / "5_route_drc.rpt",
                                  work / "logs" / RESULT_PATH / "5_2_route.json")
        print(f"flow_report: {drc} routing DRC and {antenna} antenna violations")
        slacks = {}
        for corner in CORNERS:
            slacks[corner] = corner_slacks(work / f"sta_{corner}.log", corner)
            print(f"flow_report: {corner} corner, setup slack {slacks[corner]['setup']:.3f} ns, "
                  f"hold slack {slacks[corner]['hold']:.3f} ns")
        worst = worst_slack(slacks)
    except FlowError as error:
        print(f"flow_report: {error}", file=sys.stderr)
        return 1
    print(f"violations = {drc + antenna}")
    print(f"slack_ns = {worst:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
