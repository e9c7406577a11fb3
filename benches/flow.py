"""Figures of the logic's OpenROAD run: worst slack of its slow and fast corners, and its violations."""

import json
import os
import re
import sys

CORNERS = ("slow", "fast")
CHECKS = ("setup", "hold")
STAGE = os.path.join("sky130hd", "ctrl", "base")

# a slack this large means that the corner timed no path
NO_PATH_NS = 1e6

ROUTE_METRICS = ("detailedroute__route__drc_errors", "detailedroute__antenna__violating__nets")
ELECTRICAL = ("max slew", "max fanout", "max cap")


class FlowError(RuntimeError):
    pass


def read_text(path):
    if not os.path.isfile(path):
        raise FlowError(f"no {path}: the flow did not write it")
    with open(path) as handle:
        return handle.read()


def corner_slacks(text):
    """Slack in ns for each (corner, check) from the flow's per-corner report."""
    slacks = {}
    for line in text.splitlines():
        if not line.strip():
            continue
        match = re.fullmatch(r"(\w+) (\w+) (-?\d+(?:\.\d+)?)", line.strip())
        if not match or match[1] not in CORNERS or match[2] not in CHECKS:
            raise FlowError(f"unparsed line in the corner report: {line!r}")
        key = (match[1], match[2])
        if key in slacks:
            raise FlowError(f"the corner report gives {match[1]} {match[2]} twice")
        value = float(match[3])
        if abs(value) >= NO_PATH_NS:
            raise FlowError(f"the {match[1]} corner timed no {match[2]} path")
        slacks[key] = value
    missing = [f"{corner} {check}" for corner in CORNERS for check in CHECKS if (corner, check) not in slacks]
    if missing:
        raise FlowError(f"the corner report has no {', '.join(missing)}")
    return slacks


def worst(slacks, check):
    return min(slacks[(corner, check)] for corner in CORNERS)


def route_counts(text):
    """Routing DRC errors and antenna violations from the router's metrics."""
    try:
        metrics = json.loads(text)
    except json.JSONDecodeError as error:
        raise FlowError(f"the route metrics are not JSON: {error}") from None
    counts = {}
    for name in ROUTE_METRICS:
        value = metrics.get(name)
        if not isinstance(value, int) or isinstance(value, bool) or value < 0:
            raise FlowError(f"the route metrics have no count {name}")
        counts[name] = value
    return counts


def electrical_counts(text):
    """Slew, fanout and capacitance violations from the final report."""
    counts = {}
    for name in ELECTRICAL:
        found = re.findall(rf"^{name} violation count (\S+)\s*$", text, re.MULTILINE)
        if len(found) != 1 or not found[0].isdigit():
            raise FlowError(f"the final report has no single '{name} violation count'")
        counts[name] = int(found[0])
    return counts


def drc_count(text):
    """The kit deck's violation count from the flow's DRC target."""
    if not text.strip().isdigit():
        raise FlowError(f"the DRC count is not a number: {text.strip()!r}")
    return int(text)


def figures(work):
    reports = os.path.join(work, "reports", STAGE)
    logs = os.path.join(work, "logs", STAGE)
    slacks = corner_slacks(read_text(os.path.join(reports, "6_corners.rpt")))
    counts = route_counts(read_text(os.path.join(logs, "5_2_route.json")))
    counts.update(electrical_counts(read_text(os.path.join(reports, "6_finish.rpt"))))
    counts["klayout drc"] = drc_count(read_text(os.path.join(reports, "6_drc_count.rpt")))
    for (corner, check), value in slacks.items():
        print(f"flow: {corner} {check} slack {value:.4f} ns", file=sys.stderr)
    for name, value in counts.items():
        print(f"flow: {name} {value}", file=sys.stderr)
    return {"setup_slack_ns": worst(slacks, "setup"), "hold_slack_ns": worst(slacks, "hold"),
            "violations": sum(counts.values())}


def main(argv):
    if len(argv) != 2:
        raise FlowError("usage: flow.py WORK_FOLDER (the flow's WORK_HOME, build/flow)")
    results = figures(argv[1])
    print(f"setup_slack_ns = {results['setup_slack_ns']:.6g}")
    print(f"hold_slack_ns = {results['hold_slack_ns']:.6g}")
    print(f"violations = {results['violations']:d}")


if __name__ == "__main__":
    try:
        main(sys.argv)
    except FlowError as error:
        print(f"flow: {error}", file=sys.stderr)
        sys.exit(1)
