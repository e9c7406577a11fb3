"""Print the README's results table from a sign-off run's values.csv and the loop bench's logs."""

import argparse
import csv
import math
import os
import re
import sys

CORNERS = ("tt", "ss_cold", "ff_hot")

# label, limit, source, digits, bench; a source is a row of values.csv or loop:NAME from the loop's post.log
LINES = [
    ("output error at code 8 (%)", "2 at tt, 4.5 (stretch 3)", "function", 3, "regulate", "untrimmed_mismatch"),
    ("trimmed error across supply and temperature (%)", "2", "trimmed", 3, "trim", "trimmed_mismatch"),
    ("ripple at 5 uA (mV peak to peak)", "20 (stretch 10)", "ripple", 2, "ripple", None),
    ("wake-up, PD release to VOUT within 2% with READY high (us)", "10", "wake", 2, "wake", None),
    ("VOUT peak at wake (V)", "2.55 (project)", "wake_peak", 3, "wake", None),
    ("load step 1 to 5 uA, undershoot (mV)", "80", "load_undershoot", 1, "load", None),
    ("load step, overshoot on recovery (mV)", "20", "load_overshoot", 2, "load", None),
    ("load step, settling to 10 mV (us)", "5", "load_settle", 2, "load", None),
    ("input current with the 5 uA load (uA)", "70", "iin", 1, "iq", None),
    ("power-down current, VDD and VREF (nA)", "200", "ipd", 1, "ipd", None),
    ("largest voltage on a 1.8 V device (V)", "1.98", "overstress", 2, "stress (missed, pending)", None),
    ("largest VREG - VDD (V)", "0.4 (project)", "vreg_below_dnw", 2, "stress", None),
    ("READY rising threshold (% of 2.50 V)", "95 to 97", "pg_rise", 2, "pg", "pg_rise_mismatch"),
    ("READY falling threshold (% of 2.50 V)", "91 to 93", "pg_fall", 2, "pg", "pg_fall_mismatch"),
    ("loop phase margin, worse of 1 uA and 5 uA (deg)", "45", "stability", 1, "loop", None),
    ("loop crossover at 1 uA (kHz)", "300 (plan)", "loop:fc_1ua_khz", 0, "loop", None),
    ("loop crossover at 5 uA (kHz)", "1000 (plan)", "loop:fc_5ua_khz", 0, "loop", None),
    ("bias start-up (us)", "2", "startup", 2, "startup", None),
    ("logic edges against the RTL on transistors, errors", "0 (project)", "ctrl_edges", 0, "ctrl", None),
    ("logic bench failures (RTL, gates and model, Icarus)", "0", "logic_bench", 0, "logic", None),
    ("model wake-up against the transistors (%)", "20", "model_wake", 2, "model (model against the transistors)",
     None),
    ("model table against the corner's own block runs (%)", "1 (project)", "model_table", 2, "model", None),
    ("routed logic, worst setup slack of slow and fast (ns)", "0", "flow_setup", 3, "flow (no corner)", None),
    ("routed logic, worst hold slack of slow and fast (ns)", "0", "flow_hold", 3, "flow (no corner)", None),
    ("routed logic, routing and DRC violations", "0", "flow_route", 0, "flow (no corner)", None),
    ("routed logic, cells that differ from the simulated netlist", "0 (project)", "flow_cells", 0,
     "flow (no corner)", None),
]

SAMPLE = re.compile(r"^tt sample (\d+)$")
POST_LINE = re.compile(r"^(\w+) = (\S+)$")


class TableError(Exception):
    pass


def read_values(path):
    """Rows of values.csv as {row: {where: value}}; a garbled line is an error."""
    if not os.path.isfile(path):
        raise TableError(f"no file {path}")
    values = {}
    with open(path, newline="") as handle:
        reader = csv.reader(handle)
        header = next(reader, None)
        if header is None or header[:3] != ["row", "where", "value"]:
            raise TableError(f"{path}: header {header} is not row,where,value,...")
        for number, line in enumerate(reader, start=2):
            if len(line) < 3:
                raise TableError(f"{path}:{number}: garbled line {line}")
            try:
                value = float(line[2])
            except ValueError:
                raise TableError(f"{path}:{number}: value {line[2]!r} is not a number") from None
            if not math.isfinite(value):
                raise TableError(f"{path}:{number}: value {line[2]!r} is not finite")
            values.setdefault(line[0], {})[line[1]] = value
    return values


def read_loop(spec_dir, corner):
    """The loop bench's printed figures at one corner."""
    path = os.path.join(spec_dir, "loop", corner, "post.log")
    if not os.path.isfile(path):
        raise TableError(f"no loop log {path}")
    figures = {}
    with open(path) as handle:
        for text in handle:
            match = POST_LINE.match(text.strip())
            if match:
                try:
                    value = float(match.group(2))
                except ValueError:
                    raise TableError(f"{path}: {text.strip()!r} is not a number") from None
                if not math.isfinite(value):
                    raise TableError(f"{path}: {text.strip()!r} is not finite")
                figures[match.group(1)] = value
    return figures


def sample_range(row_values):
    """Lowest and highest of the tt samples, or None where the row has none."""
    samples = [value for where, value in row_values.items() if SAMPLE.match(where)]
    if not samples:
        return None
    return min(samples), max(samples)


def cell(value, digits):
    return "" if value is None else f"{value:.{digits}f}"


def table(values, spec_dir):
    lines = ["| figure | limit | tt | ss_cold | ff_hot | 5 samples at tt | bench |",
             "|---|---|---|---|---|---|---|"]
    for label, limit, source, digits, bench, samples in LINES:
        if source.startswith("loop:"):
            corner_values = {corner: read_loop(spec_dir, corner).get(source[5:]) for corner in CORNERS}
            if any(value is None for value in corner_values.values()):
                raise TableError(f"the loop's logs lack {source[5:]} at a corner")
        else:
            if source not in values:
                raise TableError(f"no row {source} in values.csv")
            row_values = values[source]
            corner_values = {corner: row_values.get(corner) for corner in CORNERS}
            if all(value is None for value in corner_values.values()):
                raise TableError(f"row {source} has no value at any corner")
        spread = ""
        if samples:
            if samples not in values:
                raise TableError(f"no row {samples} in values.csv")
            found = sample_range(values[samples])
            if found is None:
                raise TableError(f"row {samples} has no sample")
            spread = f"{cell(found[0], digits)} to {cell(found[1], digits)}"
        cells = [cell(corner_values[corner], digits) for corner in CORNERS]
        lines.append(f"| {label} | {limit} | " + " | ".join(cells) + f" | {spread} | {bench} |")
    return "\n".join(lines)


def extremes(corner_values, digits):
    """Minimum, typical (tt) and maximum cells of the datasheet, each extreme with its corners."""
    present = {corner: value for corner, value in corner_values.items() if value is not None}
    if set(present) != set(CORNERS):
        return "", cell(present.get("tt"), digits), ""
    rounded = {corner: cell(value, digits) for corner, value in present.items()}

    def pick(value):
        text = cell(value, digits)
        return f"{text} ({', '.join(c for c in CORNERS if rounded[c] == text)})"

    return pick(min(present.values())), rounded["tt"], pick(max(present.values()))


def datasheet(values, spec_dir):
    """The min, typ, max and samples columns of the datasheet's table, one line for each figure."""
    lines = ["| figure | min | typ | max | 5 samples at tt |", "|---|---|---|---|---|"]
    for label, _, source, digits, _, samples in LINES:
        if source.startswith("loop:"):
            corner_values = {corner: read_loop(spec_dir, corner).get(source[5:]) for corner in CORNERS}
        else:
            if source not in values:
                raise TableError(f"no row {source} in values.csv")
            corner_values = {corner: values[source].get(corner) for corner in CORNERS}
        if corner_values["tt"] is None:
            raise TableError(f"{source} has no value at tt")
        spread = ""
        if samples:
            found = sample_range(values.get(samples, {}))
            if found is None:
                raise TableError(f"row {samples} has no sample")
            spread = f"{cell(found[0], digits)} to {cell(found[1], digits)}"
        low, typical, high = extremes(corner_values, digits)
        lines.append(f"| {label} | {low} | {typical} | {high} | {spread} |")
    return "\n".join(lines)


def main(argv):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("spec_dir", help="build/signoff/boost/spec of a sign-off run")
    parser.add_argument("--datasheet", action="store_true", help="minimum, typical and maximum over the corners")
    args = parser.parse_args(argv[1:])
    values = read_values(os.path.join(args.spec_dir, "values.csv"))
    print(datasheet(values, args.spec_dir) if args.datasheet else table(values, args.spec_dir))


if __name__ == "__main__":
    try:
        main(sys.argv)
    except TableError as error:
        print(f"results_table: {error}", file=sys.stderr)
        sys.exit(1)
