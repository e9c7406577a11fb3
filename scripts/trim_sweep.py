#!/usr/bin/env python3
"""Trim tester on the real-number model: the code picked at 27 C and 1.8 V, then the 16-code sweep, for each
process from its parameter table."""

import argparse
import os
import shlex
import subprocess
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches"))
from model import compile_model  # noqa: E402
from spicerun import BenchError  # noqa: E402

TARGET_V = 2.50
STEP = 0.006
CENTRE_CODE = 8
SEARCH_STEPS = (4, 2, 1, 0)
SEARCH_POINT = (1.8, 27.0)
SUPPLIES = (1.62, 1.8, 1.98)
TEMPS = (-40.0, -15.0, 10.0, 27.0, 60.0, 85.0)
LOAD = 5e-6
# each process's table, and the corner at which the transistors' trim bench picks that process's code
PROCESSES = {"tt": "tt", "ss": "ss_cold", "ff": "ff_hot"}
COMMAND = "make trim-sweep"


class TrimMiss(RuntimeError):
    pass


def search(measure):
    """Binary search from the centre code in four measurements, then the neighbour towards 2.50 V.

    Returns the code closest to 2.50 V and every measured {code: vout}."""
    measured = {}
    code = CENTRE_CODE
    for step in SEARCH_STEPS:
        measured[code] = measure(code)
        if step:
            code += step if measured[code] < TARGET_V else -step
    other = code + 1 if measured[code] < TARGET_V else code - 1
    if 0 <= other <= 15 and other not in measured:
        measured[other] = measure(other)
    best = min(measured, key=lambda c: abs(measured[c] - TARGET_V))
    return best, measured


def check_reach(best, measured):
    """The trim reaches 2.50 V when the best code is within half a step of it."""
    miss = measured[best] - TARGET_V
    if abs(miss) > 0.5 * STEP * TARGET_V:
        raise TrimMiss(f"best code {best} gives {measured[best]:.4f} V, {1e3 * miss:+.1f} mV from 2.50 V, "
                       f"more than half a step")
    return miss


def parse_points(text, expected):
    """Rows (code, supply, temperature, load, vout, ready, errors) from the testbench's "point" lines."""
    rows = []
    for line in text.splitlines():
        if not line.startswith("point "):
            continue
        fields = line.split()[1:]
        if len(fields) != 7:
            raise BenchError(f"garbled point line: {line}")
        code, supply, temp, load, vout, ready, errors = fields
        rows.append((int(code), float(supply), float(temp), float(load), float(vout), int(ready), int(errors)))
    if len(rows) != expected:
        raise BenchError(f"the model measured {len(rows)} points, not {expected}")
    if rows[-1][6]:
        raise BenchError(f"the model reported {rows[-1][6]} input errors")
    if any(vout != vout for *_, vout, _, _ in rows):
        raise BenchError("the model's output is not a number")
    return rows


class Model:
    def __init__(self, params, work):
        if not os.path.isfile(params):
            raise BenchError(f"missing model parameters {params}: run make model-tables")
        os.makedirs(work, exist_ok=True)
        self.work = work
        self.executable = os.path.join(work, "measure.vvp")
        compile_model(ROOT, work, os.path.abspath(params), os.path.join(ROOT, "model/measure_tb.sv"),
                      self.executable)
        self.runs = 0

    def measure(self, points):
        self.runs += 1
        path = os.path.join(self.work, f"points{self.runs}.txt")
        with open(path, "w") as handle:
            for code, supply, temp in points:
                handle.write(f"{code} {supply} {temp} {LOAD}\n")
        result = subprocess.run(["vvp", "-n", self.executable, f"+points={path}"], capture_output=True, text=True)
        if result.returncode != 0:
            raise BenchError(f"the model run failed: {result.stderr.strip()[:300]}")
        return parse_points(result.stdout, len(points))

    def vout(self, code, supply, temp):
        return self.measure([(code, supply, temp)])[0][4]


def sweep(model):
    points = [(code, supply, temp) for supply in SUPPLIES for temp in TEMPS for code in range(16)]
    return {(row[0], row[1], row[2]): row[4] for row in model.measure(points)}


def worst_error_pct(table, code):
    return max(abs(table[(code, s, t)] / TARGET_V - 1) * 100 for s in SUPPLIES for t in TEMPS)


def coefficients(table, code):
    """Output at the ends of the temperature range at 1.8 V, its mean slope against the output at 27 C and
    1.8 V (ppm/C), and the change from the low to the high supply at 27 C (mV)."""
    supply, temp = SEARCH_POINT
    centre = table[(code, supply, temp)]
    cold, hot = table[(code, supply, TEMPS[0])], table[(code, supply, TEMPS[-1])]
    if centre <= 0:
        raise BenchError(f"code {code} gives {centre} V at 27 C and 1.8 V")
    return {"cold": cold, "centre": centre, "hot": hot,
            "ppm_per_c": 1e6 * (hot - cold) / (TEMPS[-1] - TEMPS[0]) / centre,
            "supply_mv": 1e3 * (table[(code, SUPPLIES[-1], temp)] - table[(code, SUPPLIES[0], temp)])}


def tables_commit(paths):
    """The commit that last changed the tables, or a word that they are not committed as read."""
    try:
        dirty = subprocess.run(["git", "status", "--porcelain", "--", *paths], capture_output=True, text=True,
                               cwd=ROOT, check=True).stdout.strip()
        commit = subprocess.run(["git", "log", "-1", "--format=%h", "--", *paths], capture_output=True, text=True,
                                cwd=ROOT, check=True).stdout.strip()
    except (OSError, subprocess.CalledProcessError):
        return "tables outside git"
    if dirty or not commit:
        return "uncommitted tables"
    return f"the tables of commit {commit}"


def write_document(path, results, transistor_codes, transistor_source, command, source):
    run = f"model, `{COMMAND}` with {source}"
    lines = ["# Trim sweep on the model", "",
             "These results come from the real-number model (`model/boost.sv`), not from transistors. The model "
             "reads its parameters from the table of each process (`model/params/PROCESS_table.svh`), which "
             "`make model-tables` made from block runs at -40, 27 and 85 C and at 1.62, 1.8 and 1.98 V, and "
             "interpolates them linearly in temperature and supply between those points. "
             f"The results were made by `{COMMAND}`, which ran `{command}`, with {source}. The load is 5 uA, "
             "and each output is the mean over 2 us, 12 us after PD release.", "",
             "## Code picked at 27 C and 1.8 V", "",
             "The code is picked by a 4-step binary search from code 8 and a look at the neighbouring code, "
             "keeping the code closest to 2.50 V. The error is the worst over 1.62, 1.8 and 1.98 V and "
             f"{', '.join(f'{t:g}' for t in TEMPS)} C with that code. The last column is the transistors' code "
             "for the same process, picked at 27 C and 1.8 V by their trim bench.", "",
             f"Run: {run}.", "",
             "| process | codes measured, model | code picked, model | VOUT at 27 C, 1.8 V, model (V) | "
             "worst error, model (%) | code picked, transistors (trim bench at corner) |",
             "|---|---|---|---|---|---|"]
    for process, result in results.items():
        measured = ", ".join(f"{c}" for c in result["measured"])
        corner = PROCESSES.get(process, process)
        transistor = transistor_codes.get(corner)
        transistor = f"{transistor} ({corner})" if transistor is not None else f"not run ({corner})"
        lines.append(f"| {process} | {measured} | {result['code']} | {result['vout']:.4f} | "
                     f"{worst_error_pct(result['table'], result['code']):.3f} | {transistor} |")
    missing = [PROCESSES.get(process, process) for process in results
               if PROCESSES.get(process, process) not in transistor_codes]
    if missing:
        lines += ["", f"The transistors' trim bench (`signoff sim signoff/boost.toml trim`) was not run at "
                  f"{', '.join(missing)} for this comparison, so its code there is left open."]
    if transistor_codes:
        lines += ["", f"The transistors' codes were read from {transistor_source}."]
    lines += ["", "## Temperature and supply coefficients", "",
              "Each row holds the code picked for its process. The slope is the change from -40 to 85 C at "
              "1.8 V over 125 C, against the output at 27 C and 1.8 V.", "",
              f"Run: {run}.", "",
              "| process | code | VOUT at -40 C, model (V) | VOUT at 27 C, model (V) | VOUT at 85 C, model (V) | "
              "slope -40 to 85 C, model (ppm/C) | 1.62 to 1.98 V at 27 C, model (mV) |",
              "|---|---|---|---|---|---|---|"]
    for process, result in results.items():
        found = coefficients(result["table"], result["code"])
        lines.append(f"| {process} | {result['code']} | {found['cold']:.4f} | {found['centre']:.4f} | "
                     f"{found['hot']:.4f} | {found['ppm_per_c']:+.1f} | {found['supply_mv']:+.2f} |")
    lines += ["", "The plot needs matplotlib (Debian's python3-matplotlib), which `.ci/run` does not install because "
              "this target is not part of CI.", "",
              "## Output range of every code", "",
              "Each cell gives the lowest and highest mean output (V) of the code over the three supplies and the "
              "six temperatures.", "",
              f"Run: {run}.", "",
              "| code | " + " | ".join(f"{process}, model" for process in results) + " |",
              "|---|" + "---|" * len(results)]
    for code in range(16):
        cells = []
        for result in results.values():
            values = [result["table"][(code, s, t)] for s in SUPPLIES for t in TEMPS]
            cells.append(f"{min(values):.4f} to {max(values):.4f}")
        lines.append(f"| {code} | " + " | ".join(cells) + " |")
    lines += ["", f"![VOUT against temperature, {run}](trim_sweep.png)", ""]
    with open(path, "w") as handle:
        handle.write("\n".join(lines))


def write_plot(path, results, source):
    """Every code at 1.8 V above, and the picked code's distance from 2.50 V at each supply below, where the
    temperature coefficient shows."""
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, axes = plt.subplots(2, len(results), figsize=(9, 5), dpi=80, sharex=True, sharey="row", squeeze=False)
    for column, (process, result) in enumerate(results.items()):
        table, code = result["table"], result["code"]
        upper, lower = axes[0][column], axes[1][column]
        for other in range(16):
            upper.plot(TEMPS, [table[(other, 1.8, t)] for t in TEMPS], color="0.8", linewidth=0.6)
        upper.plot(TEMPS, [table[(code, 1.8, t)] for t in TEMPS], color="C0", label=f"code {code}, 1.8 V")
        upper.axhspan(0.98 * TARGET_V, 1.02 * TARGET_V, color="C2", alpha=0.1)
        upper.set_title(f"{process} (model)", fontsize=9)
        for supply, style in zip(SUPPLIES, (":", "-", "--")):
            lower.plot(TEMPS, [1e3 * (table[(code, supply, t)] - TARGET_V) for t in TEMPS], style, color="C0",
                       label=f"code {code}, {supply:g} V")
        lower.axhline(0.0, color="0.6", linewidth=0.6)
        lower.set_xlabel("temperature (C)", fontsize=8)
        for axis in (upper, lower):
            axis.tick_params(labelsize=7)
    axes[0][0].set_ylabel("VOUT, every code at 1.8 V (V)", fontsize=8)
    axes[1][0].set_ylabel("VOUT - 2.50 V, picked code (mV)", fontsize=8)
    axes[0][0].legend(fontsize=6)
    axes[1][0].legend(fontsize=6)
    figure.suptitle(f"model, {COMMAND} with {source}", fontsize=8)
    figure.tight_layout()
    figure.savefig(path)
    plt.close(figure)


def main(argv):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--params", help="one parameter file in place of the processes' tables (a test case)")
    parser.add_argument("--doc", help="Markdown results")
    parser.add_argument("--plot", help="PNG plot")
    parser.add_argument("--transistor", action="append", default=[], metavar="CORNER=CODE",
                        help="the code that the transistors' trim bench picked at a corner, for the table")
    parser.add_argument("--transistor-source", default="",
                        help="where the transistors' codes were read, for the document")
    parser.add_argument("--work", default=os.path.join(ROOT, "build", "trim_sweep"))
    args = parser.parse_args(argv[1:])
    transistor_codes = {}
    for entry in args.transistor:
        corner, _, code = entry.partition("=")
        if not code.isdigit() or not 0 <= int(code) <= 15:
            raise BenchError(f"--transistor {entry}: expected CORNER=CODE with a code from 0 to 15")
        transistor_codes[corner] = int(code)
    if transistor_codes and not args.transistor_source:
        raise BenchError("--transistor needs --transistor-source to say where the codes were read")

    tables = {"case": args.params} if args.params else {
        process: os.path.join(ROOT, "model", "params", f"{process}_table.svh") for process in PROCESSES}
    source = tables_commit(list(tables.values()))
    results = {}
    for process, params in tables.items():
        model = Model(params, os.path.join(args.work, process))
        supply, temp = SEARCH_POINT
        code, measured = search(lambda c: model.vout(c, supply, temp))
        try:
            miss = check_reach(code, measured)
        except TrimMiss as error:
            print(f"trim_sweep: {process}: {error}", file=sys.stderr)
            return 1
        print(f"{process}: code {code}, {measured[code]:.4f} V ({1e3 * miss:+.1f} mV), measured "
              f"{' '.join(f'{c}:{v:.4f}' for c, v in measured.items())}")
        table = sweep(model)
        results[process] = {"code": code, "vout": measured[code], "measured": list(measured), "table": table}
        found = coefficients(table, code)
        print(f"{process}: worst error across supply and temperature {worst_error_pct(table, code):.3f} %, "
              f"{found['ppm_per_c']:+.1f} ppm/C from -40 to 85 C at 1.8 V, {found['supply_mv']:+.2f} mV from "
              f"1.62 to 1.98 V at 27 C")
    if args.doc:
        write_document(args.doc, results, transistor_codes, args.transistor_source,
                       shlex.join(["scripts/trim_sweep.py", *argv[1:]]), source)
    if args.plot:
        write_plot(args.plot, results, source)
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main(sys.argv))
    except BenchError as error:
        print(f"trim_sweep: {error}", file=sys.stderr)
        sys.exit(1)
