import argparse
import json
import math
import re
import sys
from pathlib import Path

ROUTE_COUNT = re.compile(r"\[INFO DRT-0199\]\s+Number of violations = (\d+)\.")
ANTENNA_COUNT = re.compile(r"\[INFO ANT-0002\] Found (\d+) net violations\.")
SLACK = re.compile(r"^(setup|hold)_slack_([a-z]+)_ns = (\S+)$", re.MULTILINE)
ELECTRICAL = {
    "slew_violations": "finish__timing__drv__max_slew",
    "capacitance_violations": "finish__timing__drv__max_cap",
    "fanout_violations": "finish__timing__drv__max_fanout",
}
CELLS = "finish__design__instance__count__stdcell"
TAP_CELLS = "finish__design__instance__count__class:tap_cell"
CORE_AREA = "finish__design__core__area"
# OpenSTA gives 1e30 where no path is constrained.
UNCONSTRAINED_NS = 1e6


class ReportError(Exception):
    pass


def read_text(path):
    try:
        return Path(path).read_text()
    except OSError as error:
        raise ReportError(f"{path} can't be read ({error.strerror})") from None


def route_violations(report, log):
    """Entries of the detailed router's final DRC report, which must equal its last count in the log."""
    entries = sum(1 for line in report.splitlines() if line.startswith("violation type:"))
    if report.strip() and not entries:
        raise ReportError("the routing DRC report holds text but no violation entry")
    counts = ROUTE_COUNT.findall(log)
    if not counts:
        raise ReportError("the routing log gives no count of violations")
    if int(counts[-1]) != entries:
        raise ReportError(f"the routing DRC report lists {entries} violations and the log counts {counts[-1]}")
    return entries


def antenna_violations(log):
    """Nets that break the antenna rule at the last check of the routing log."""
    counts = ANTENNA_COUNT.findall(log)
    if not counts:
        raise ReportError("the routing log gives no count of antenna violations")
    return int(counts[-1])


def final_metrics(text):
    """Electrical violations, cells other than taps and fillers, and core area from the final metrics."""
    try:
        metrics = json.loads(text)
    except ValueError as error:
        raise ReportError(f"the final metrics are not JSON ({error})") from None
    if not isinstance(metrics, dict):
        raise ReportError("the final metrics are not a JSON object")
    figures = {}
    for name, key in {**ELECTRICAL, "cells": CELLS, "tap_cells": TAP_CELLS, "core_area_um2": CORE_AREA}.items():
        value = metrics.get(key)
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) or value < 0:
            raise ReportError(f"the final metrics give no count or area for {key}")
        figures[name] = value
    for name in (*ELECTRICAL, "cells", "tap_cells"):
        if figures[name] != int(figures[name]):
            raise ReportError(f"the final metrics give {figures[name]} for the count {name}")
        figures[name] = int(figures[name])
    figures["cells"] -= figures.pop("tap_cells")
    return figures


def corner_slacks(log):
    """Corner name and its worst setup and hold slacks, in ns, from one timing session's log."""
    found = {}
    corners = set()
    for check, corner, value in SLACK.findall(log):
        if check in found:
            raise ReportError(f"the timing log gives the {check} slack twice")
        try:
            slack = float(value)
        except ValueError:
            raise ReportError(f"the {check} slack {value!r} is not a number") from None
        if not math.isfinite(slack) or abs(slack) >= UNCONSTRAINED_NS:
            raise ReportError(f"the {check} slack {value} times no constrained path")
        found[check] = slack
        corners.add(corner)
    if set(found) != {"setup", "hold"} or len(corners) != 1:
        raise ReportError("the timing log does not give one corner's setup and hold slacks")
    return corners.pop(), found["setup"], found["hold"]


def figures(route_drc, route_log, metrics, timing_logs):
    """Every figure of the flow, in print order."""
    result = {}
    route = read_text(route_log)
    result["route_drc_violations"] = route_violations(read_text(route_drc), route)
    result["antenna_violations"] = antenna_violations(route)
    final = final_metrics(read_text(metrics))
    for name in ELECTRICAL:
        result[name] = final[name]
    result["violations"] = (result["route_drc_violations"] + result["antenna_violations"]
                            + sum(result[name] for name in ELECTRICAL))

    slacks = {}
    for path in timing_logs:
        corner, setup, hold = corner_slacks(read_text(path))
        if corner in slacks:
            raise ReportError(f"two timing logs are of the {corner} corner")
        slacks[corner] = setup, hold
    if len(slacks) < 2:
        raise ReportError("the slacks need a slow and a fast corner")
    result["setup_slack_ns"] = min(setup for setup, _ in slacks.values())
    result["hold_slack_ns"] = min(hold for _, hold in slacks.values())
    for corner, (setup, hold) in slacks.items():
        result[f"setup_slack_{corner}_ns"] = setup
        result[f"hold_slack_{corner}_ns"] = hold

    result["cells"] = final["cells"]
    result["core_area_um2"] = final["core_area_um2"]
    return result


def main(argv=None):
    parser = argparse.ArgumentParser(description="print the figures of the cal_fsm flow and its timing at each corner")
    parser.add_argument("--route-drc", required=True, help="the detailed router's final DRC report")
    parser.add_argument("--route-log", required=True, help="the log of the detailed routing step")
    parser.add_argument("--final-metrics", required=True, help="the metrics JSON of the final report")
    parser.add_argument("--timing", required=True, nargs="+", help="the log of each corner's timing session")
    options = parser.parse_args(argv)
    try:
        result = figures(options.route_drc, options.route_log, options.final_metrics, options.timing)
    except ReportError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    for name, value in result.items():
        print(f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
