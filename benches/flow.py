"""Figures of the logic's OpenROAD run: worst slack of its slow and fast corners, its violations, and the
logic cells in which the routed block and the simulated netlist differ."""

import json
import os
import re
import sys
from collections import Counter

CORNERS = ("slow", "fast")
CHECKS = ("setup", "hold")
STAGE = os.path.join("sky130hd", "ctrl", "base")

# a slack this large means that the corner timed no path
NO_PATH_NS = 1e6

ROUTE_METRICS = ("detailedroute__route__drc_errors", "detailedroute__antenna__violating__nets")
ELECTRICAL = ("max slew", "max fanout", "max cap")

TOP = "ctrl"
ROUTED_NETLIST = "6_final.v"

# cells with no logic, which the flow adds and the simulation leaves out
PHYSICAL = re.compile(r"sky130_fd_sc_hd__(tap|fill|decap|diode|lpflow_decapkapwr)\w*")
DECLARATIONS = {"input", "output", "inout", "wire", "tri", "supply0", "supply1", "assign"}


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


def routed_cells(text):
    """Logic cells of the flow's final Verilog netlist, by cell name."""
    text = re.sub(r"//[^\n]*|/\*.*?\*/", " ", text, flags=re.DOTALL)
    modules = re.findall(rf"\bmodule\s+{TOP}\b(.*?)\bendmodule\b", text, re.DOTALL)
    if len(modules) != 1:
        raise FlowError(f"the routed netlist has {len(modules)} modules {TOP}, not one")
    cells = Counter()
    for statement in modules[0].split(";")[1:]:
        statement = statement.strip()
        if not statement or statement.split()[0] in DECLARATIONS:
            continue
        instance = re.fullmatch(r"([A-Za-z_]\w*)\s+(\\\S+|[A-Za-z_]\w*)\s*\((.*)\)", statement, re.DOTALL)
        if not instance or instance[3].count("(") != instance[3].count(")"):
            raise FlowError(f"unparsed statement in the routed netlist: {statement[:60]!r}")
        if not PHYSICAL.fullmatch(instance[1]):
            cells[instance[1]] += 1
    if not cells:
        raise FlowError("the routed netlist has no logic cell")
    return cells


def simulated_cells(text):
    """Kit cells of the logic's SPICE subcircuit, by cell name."""
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    starts = [index for index, line in enumerate(lines) if line.lower().split()[:2] == [".subckt", TOP]]
    if len(starts) != 1:
        raise FlowError(f"the simulated netlist has {len(starts)} subcircuits {TOP}, not one")
    cells = Counter()
    for line in lines[starts[0] + 1:]:
        fields = line.split()
        if not fields or fields[0].startswith("*"):
            continue
        if fields[0].lower() == ".ends":
            break
        if fields[0][0] in "cC":
            continue
        if fields[0][0] not in "xX" or len(fields) < 3 or "=" in fields[-1]:
            raise FlowError(f"unparsed line in the simulated netlist: {line[:60]!r}")
        if not PHYSICAL.fullmatch(fields[-1]):
            cells[fields[-1]] += 1
    else:
        raise FlowError(f"the simulated netlist's subcircuit {TOP} has no .ends")
    if not cells:
        raise FlowError("the simulated netlist has no cell")
    return cells


def cell_difference(routed, simulated):
    """How many cells of each name one netlist holds beyond the other, positive where the routed one holds more."""
    return {name: routed[name] - simulated[name] for name in sorted(set(routed) | set(simulated))
            if routed[name] != simulated[name]}


def figures(work, simulated_path):
    reports = os.path.join(work, "reports", STAGE)
    logs = os.path.join(work, "logs", STAGE)
    results = os.path.join(work, "results", STAGE)
    difference = cell_difference(routed_cells(read_text(os.path.join(results, ROUTED_NETLIST))),
                                 simulated_cells(read_text(simulated_path)))
    slacks = corner_slacks(read_text(os.path.join(reports, "6_corners.rpt")))
    counts = route_counts(read_text(os.path.join(logs, "5_2_route.json")))
    counts.update(electrical_counts(read_text(os.path.join(reports, "6_finish.rpt"))))
    counts["klayout drc"] = drc_count(read_text(os.path.join(reports, "6_drc_count.rpt")))
    for (corner, check), value in slacks.items():
        print(f"flow: {corner} {check} slack {value:.4f} ns", file=sys.stderr)
    for name, value in counts.items():
        print(f"flow: {name} {value}", file=sys.stderr)
    for name, value in difference.items():
        side = "routed" if value > 0 else "simulated"
        print(f"flow: {abs(value)} {name} only in the {side} netlist", file=sys.stderr)
    return {"setup_slack_ns": worst(slacks, "setup"), "hold_slack_ns": worst(slacks, "hold"),
            "violations": sum(counts.values()), "extra_cells": sum(abs(value) for value in difference.values())}


def main(argv):
    if len(argv) != 3:
        raise FlowError("usage: flow.py WORK_FOLDER SIMULATED_NETLIST (build/flow and build/spice/ctrl.spice)")
    results = figures(argv[1], argv[2])
    print(f"setup_slack_ns = {results['setup_slack_ns']:.6g}")
    print(f"hold_slack_ns = {results['hold_slack_ns']:.6g}")
    print(f"violations = {results['violations']:d}")
    print(f"extra_cells = {results['extra_cells']:d}")


if __name__ == "__main__":
    try:
        main(sys.argv)
    except FlowError as error:
        print(f"flow: {error}", file=sys.stderr)
        sys.exit(1)
