"""The model's parameter table of each process, from the model bench's block runs at three temperatures and
three supplies."""

import argparse
import concurrent.futures
import os
import sys
import tomllib

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from model import Blocks, block_parameters, table_text  # noqa: E402
from spicerun import BenchError, corner_point  # noqa: E402

TEMPS = (-40.0, 27.0, 85.0)
SUPPLIES = (1.62, 1.8, 1.98)
COMMAND = "make model-tables"
KIT_LIBRARY = "sky130A/libs.tech/combined"
CONTINUOUS_MODELS = ("models_global", "models_fet", "models_bjt", "models_diodes", "models_resistors",
                     "models_capacitors")
CONTINUOUS_NAMES = {"typ": "nom", "high": "high", "low": "low"}
RESCAP_NAMES = {"typ": "typical", "high": "high", "low": "low"}


def processes(limits):
    """Process, resistor and capacitor corners and the reference of each corner in the locked limits, by
    process."""
    found = {}
    for corner in limits.get("corner", []):
        try:
            process = corner["process"]
            entry = {"corner": corner["name"], "res": corner.get("res", "typ"), "cap": corner.get("cap", "typ"),
                     "vref": float(corner["params"]["vref"])}
        except (KeyError, TypeError, ValueError):
            raise BenchError(f"a corner of the limits lacks its process, name or vref: {corner}") from None
        if entry["res"] not in CONTINUOUS_NAMES or entry["cap"] not in CONTINUOUS_NAMES:
            raise BenchError(f"corner {entry['corner']}: res {entry['res']} or cap {entry['cap']} is not typ, "
                             f"high or low")
        if process in found:
            raise BenchError(f"process {process} has two corners, {found[process]['corner']} and {entry['corner']}")
        found[process] = entry
    if not found:
        raise BenchError("the limits name no corner")
    return found


def point_header(pdk_root, process, res, cap, temp, vdd, vref, options, title):
    """A header with the kit's sections that signoff includes for a corner, at any temperature and supply."""
    library = os.path.join(pdk_root, KIT_LIBRARY)
    files = ([f"continuous/parameters_fet_{process}.spice",
              f"continuous/parameters_res_{CONTINUOUS_NAMES[res]}.spice",
              f"continuous/parameters_cap_{CONTINUOUS_NAMES[cap]}.spice"]
             + [f"continuous/{name}.spice" for name in CONTINUOUS_MODELS]
             + [f"corners/{process}.spice", f"corners/{process}/specialized_cells.spice",
                f"rescap/res_{RESCAP_NAMES[res]}__cap_{RESCAP_NAMES[cap]}.spice",
                f"rescap/res_{RESCAP_NAMES[res]}__cap_{RESCAP_NAMES[cap]}__lin.spice"])
    lines = [f"* {title}", ".param MC_MM_SWITCH=0", ".param MC_PR_SWITCH=0", ".param corner_factor=1",
             ".param process_mc_factor=1", ".param mismatch_factor=1"]
    lines += [f".include {os.path.join(library, path)}" for path in files]
    lines += [f".option seed=1 {options}", f".temp {temp:g}", f".param vdd={vdd:g}", f".param vref={vref:g}", ""]
    return "\n".join(lines)


def statements(text):
    return [line.strip() for line in text.splitlines() if line.strip() and not line.lstrip().startswith("*")]


def check_header(written, signoff_header):
    """The header written for the corner's own point must hold the statements of signoff's own."""
    ours, theirs = statements(written), statements(signoff_header)
    if ours != theirs:
        extra = [line for line in ours if line not in theirs] + [line for line in theirs if line not in ours]
        raise BenchError(f"the header written for the corner differs from signoff's: {'; '.join(extra[:3]) or 'order'}")


def point_folder(work, process, temp, vdd):
    return os.path.join(work, process, f"{temp:g}C_{vdd:g}V")


def run_point(root, work, netlist, header, process, temp, vdd, vref):
    folder = point_folder(work, process, temp, vdd)
    os.makedirs(folder, exist_ok=True)
    header_path = os.path.join(folder, "header.spice")
    with open(header_path, "w") as handle:
        handle.write(header)
    env = {"SIGNOFF_HEADER": header_path, "SIGNOFF_NETLIST": netlist, "SIGNOFF_DIR": folder}
    try:
        return block_parameters(Blocks(env, root), vdd, temp, vref)
    except BenchError as error:
        raise BenchError(f"{process} at {temp:g} C and {vdd:g} V: {error}") from None


def main(argv):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--run", required=True,
                        help="a run folder of 'signoff sim signoff/boost.toml model --corner tt --out RUN', whose "
                             "netlist, header and ngspice settings the block runs take")
    parser.add_argument("--process", action="append", help="one process (default every process of the limits)")
    parser.add_argument("--jobs", type=int, default=3)
    parser.add_argument("--work", default="build/model_tables/points")
    args = parser.parse_args(argv[1:])
    root = os.getcwd()
    pdk_root = os.environ.get("PDK_ROOT", "/opt/pdk")

    with open(os.path.join(root, "signoff/boost.toml"), "rb") as handle:
        config = tomllib.load(handle)
    with open(os.path.join(root, config["include"]), "rb") as handle:
        limits = tomllib.load(handle)
    options = config.get("spice", {}).get("options", "")
    corners = processes(limits)

    # the run's own corner checks the header writer against signoff's
    corner_folder = os.path.join(args.run, "spec", "model", "tt")
    netlist = os.path.abspath(os.path.join(corner_folder, "cells.spice"))
    init = os.path.abspath(os.path.join(args.run, "spice"))
    for path in (netlist, os.path.join(init, ".spiceinit"), os.path.join(corner_folder, "header.spice")):
        if not os.path.isfile(path):
            raise BenchError(f"missing {path}: run the model bench at tt with --out {args.run} first")
    with open(os.path.join(corner_folder, "header.spice")) as handle:
        signoff_header = handle.read()
    supply, temp = corner_point(os.path.join(corner_folder, "header.spice"))
    typical = corners["tt"]
    check_header(point_header(pdk_root, "tt", typical["res"], typical["cap"], temp, supply, typical["vref"], options,
                              "tt"), signoff_header)
    # ngspice reads the kit's settings from the run's .spiceinit, the same one that the block runs in CI read
    os.environ["SPICE_USERINIT_DIR"] = init

    chosen = args.process or sorted(corners)
    unknown = [process for process in chosen if process not in corners]
    if unknown:
        raise BenchError(f"no corner of the limits has process {', '.join(unknown)}")
    work = os.path.abspath(args.work)
    jobs = {}
    with concurrent.futures.ThreadPoolExecutor(max_workers=max(1, args.jobs)) as pool:
        for process in chosen:
            entry = corners[process]
            for temp in TEMPS:
                for vdd in SUPPLIES:
                    header = point_header(pdk_root, process, entry["res"], entry["cap"], temp, vdd, entry["vref"],
                                          options, f"{process} {temp:g} C {vdd:g} V")
                    jobs[(process, temp, vdd)] = pool.submit(run_point, root, work, netlist, header, process, temp,
                                                             vdd, entry["vref"])
        results, failures = {}, []
        for key, job in jobs.items():
            try:
                results[key] = job.result()
            except BenchError as error:
                failures.append(str(error))

    for process in chosen:
        if any((process, temp, vdd) not in results for temp in TEMPS for vdd in SUPPLIES):
            continue
        entry = corners[process]
        points = {(temp, vdd): results[(process, temp, vdd)] for temp in TEMPS for vdd in SUPPLIES}
        first = (f"generated by {COMMAND} (benches/model_tables.py) from block runs of process {process}, res "
                 f"{entry['res']} and cap {entry['cap']}, at {', '.join(f'{t:g}' for t in TEMPS)} C and "
                 f"{', '.join(f'{v:g}' for v in SUPPLIES)} V")
        path = os.path.join(root, "model", "params", f"{process}_table.svh")
        with open(path, "w") as handle:
            handle.write(table_text(first, process, points))
        print(f"model_tables: {os.path.relpath(path, root)}")
    for failure in failures:
        print(f"model_tables: {failure}", file=sys.stderr)
    return 1 if failures else 0


if __name__ == "__main__":
    try:
        sys.exit(main(sys.argv))
    except BenchError as error:
        print(f"model_tables: {error}", file=sys.stderr)
        sys.exit(1)
