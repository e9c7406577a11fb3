"""Largest voltage across any two terminals of every 1.8 V device of the macro."""

import itertools
import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from measure import pd_release, run_checks, vector  # noqa: E402
from spicerun import BenchError, environment, read_raw, run_ngspice  # noqa: E402

LOW_VOLTAGE_MODELS = {
    "sky130_fd_pr__nfet_01v8", "sky130_fd_pr__nfet_01v8_lvt",
    "sky130_fd_pr__pfet_01v8", "sky130_fd_pr__pfet_01v8_lvt", "sky130_fd_pr__pfet_01v8_hvt",
    "sky130_fd_pr__special_nfet_01v8", "sky130_fd_pr__special_pfet_01v8_hvt",
}
GROUND = {"0", "gnd"}

# power-up with PD high, wake, steady state, load step, PD entry and a supply ramp-down in PD
SCENARIO = """.param v_start = 0 t_rise = 2u t_clock = 0.5u t_wake = 4u t_step = 14u t_sleep = 18u t_fall = 22u
.param t_supply = 20u dvdd = 0 iload = 1u iload_step = 5u trim0 = 0 trim1 = 0 trim2 = 0 trim3 = 1
"""
STOP = 26e-6
PHASES = [("power_up", 0.0, 4e-6), ("wake", 4e-6, 12e-6), ("steady", 12e-6, 14e-6),
          ("load_step", 14e-6, 18e-6), ("pd_entry", 18e-6, 22e-6), ("ramp_down", 22e-6, 26e-6)]
TERMINALS = "dgsb"


def logical_lines(text):
    lines = []
    for raw in text.splitlines():
        line = raw.split(";")[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.lstrip().startswith("+") and lines:
            lines[-1] += " " + line.lstrip()[1:]
        else:
            lines.append(line.strip())
    return lines


def parse_subcircuits(texts):
    subcircuits = {}
    current = None
    for text in texts:
        for line in logical_lines(text):
            fields = line.lower().split()
            if fields[0] == ".subckt":
                ports = [f for f in fields[2:] if "=" not in f]
                current = {"ports": ports, "instances": []}
                subcircuits[fields[1]] = current
            elif fields[0] == ".ends":
                current = None
            elif current is not None and fields[0].startswith("x"):
                current["instances"].append(instance_fields(fields))
    return subcircuits


def instance_fields(fields):
    """Name, nodes and model of an instance line; parameters, with their quoted expressions, follow the model."""
    positional = []
    for field in fields[1:]:
        if "=" in field:
            break
        positional.append(field)
    if len(positional) < 2:
        raise BenchError(f"garbled instance line: {' '.join(fields)}")
    return fields[0], positional[:-1], positional[-1]


def flatten(subcircuits, top_name, top_model, top_nodes):
    """Return (device name, model, [terminal nodes]) for every 1.8 V MOS below top."""
    devices = []

    def walk(path, model, nodes):
        if model not in subcircuits:
            raise BenchError(f"no subcircuit {model} for {path}")
        definition = subcircuits[model]
        if len(nodes) != len(definition["ports"]):
            raise BenchError(f"{path}: {len(nodes)} nodes for {len(definition['ports'])} ports of {model}")
        mapping = dict(zip(definition["ports"], nodes))
        for name, inner_nodes, inner_model in definition["instances"]:
            resolved = []
            for node in inner_nodes:
                if node in GROUND:
                    resolved.append("0")
                elif node in mapping:
                    resolved.append(mapping[node])
                else:
                    resolved.append(f"{path}.{node}")
            if inner_model in LOW_VOLTAGE_MODELS:
                devices.append((f"{path}.{name}", inner_model, resolved))
            elif inner_model in subcircuits:
                walk(f"{path}.{name}", inner_model, resolved)

    walk(top_name, top_model, [n if n not in GROUND else "0" for n in top_nodes])
    return devices


def device_peaks(devices, vectors, time, phases):
    """Largest terminal difference of each device in each phase (start and stop in s), as (volts, pair, time)."""
    zero = np.zeros_like(time)
    windows = []
    for phase, start, stop in phases:
        inside = np.nonzero((time >= start) & (time <= stop))[0]
        if inside.size == 0:
            raise BenchError(f"no time points in phase {phase}")
        windows.append((phase, inside))
    peaks = {}
    for name, _, nodes in devices:
        waves = [zero if node == "0" else vector(vectors, node) for node in nodes]
        for phase, inside in windows:
            best = (-1.0, "", 0.0)
            for (i, a), (j, b) in itertools.combinations(enumerate(waves), 2):
                difference = np.abs(a[inside] - b[inside])
                peak = int(np.argmax(difference))
                if difference[peak] > best[0]:
                    best = (float(difference[peak]), TERMINALS[i] + "-" + TERMINALS[j], float(time[inside[peak]]))
            peaks[(name, phase)] = best
    if not peaks:
        raise BenchError("no 1.8 V device found")
    return peaks


def worst_of(peaks, phase=None):
    """The largest entry of device_peaks, over one phase or all; ties go to the first device by name."""
    chosen = None
    for (name, key_phase), (value, pair, when) in sorted(peaks.items()):
        if phase is not None and key_phase != phase:
            continue
        if chosen is None or value > chosen[0]:
            chosen = (value, name, pair, when)
    if chosen is None:
        raise BenchError(f"no device peaks for phase {phase}")
    return chosen


def worst_difference(devices, vectors, time, phases):
    """Worst terminal difference over the run, as (volts, device, pair, time), and the largest in each phase."""
    peaks = device_peaks(devices, vectors, time, [("", time[0], time[-1])] + list(phases))
    return worst_of(peaks, ""), {phase: worst_of(peaks, phase)[0] for phase, _, _ in phases}


def worst_by_cell(devices, vectors, time):
    """Largest terminal difference among the devices of each of the macro's cells (xdut.xbias as bias)."""
    for device in devices:
        if len(device[0].split(".")) < 3:
            raise BenchError(f"device {device[0]} is not inside a cell of the macro")
    peaks = device_peaks(devices, vectors, time, [("run", time[0], time[-1])])
    worst = {}
    for (name, _), (value, _, _) in peaks.items():
        cell = name.split(".")[1].removeprefix("x")
        worst[cell] = max(worst.get(cell, -1.0), value)
    return dict(sorted(worst.items()))


def main():
    env = environment("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR")
    root = os.getcwd()
    sources = [env["SIGNOFF_NETLIST"], os.path.join(root, "build/spice/ctrl.spice"),
               os.path.join(root, "top/boost.spice")]
    texts = []
    for path in sources:
        if not os.path.isfile(path):
            raise BenchError(f"missing netlist {path}")
        with open(path) as handle:
            texts.append(handle.read())
    subcircuits = parse_subcircuits(texts)
    top_nodes = "vdd vss vout clk vref pd trim0 trim1 trim2 trim3 ready".split()
    devices = flatten(subcircuits, "xdut", "boost", top_nodes)
    nodes = sorted({node for _, _, terminals in devices for node in terminals if node != "0"})

    deck = os.path.join(env["SIGNOFF_DIR"], "stress.sp")
    raw = os.path.join(env["SIGNOFF_DIR"], "stress.raw")
    with open(deck, "w") as handle:
        handle.write("withy-boost stress: every 1.8 V device over wake, load step, PD entry and ramp-down\n")
        handle.write(f".include {env['SIGNOFF_HEADER']}\n.include {env['SIGNOFF_NETLIST']}\n")
        # the kicks that this bench reads last a few ns, so it keeps the default truncation tolerance
        handle.write(".option trtol=7\n")
        for path in sources[1:]:
            handle.write(f".include {path}\n")
        handle.write(SCENARIO)
        handle.write(f".include {os.path.join(root, 'benches/macro.spice')}\n")
        handle.write(f".include {os.path.join(root, 'benches/trim_pins.spice')}\n")
        handle.write("xdut VDD VSS VOUT CLK VREF PD TRIM0 TRIM1 TRIM2 TRIM3 READY boost\n")
        saved = nodes + [node for node in ("vdd", "pd", "clk", "xdut.run", "xdut.vreg", "xdut.bias_ok")
                         if node not in nodes]
        for start in range(0, len(saved), 20):
            handle.write(".save " + " ".join(f"v({n})" for n in saved[start:start + 20]) + "\n")
        handle.write(f".control\nset num_threads=1\ntran 2n {STOP * 1e6:g}u 0 2n\n")
        handle.write(f"write {raw}\n.endc\n.end\n")
    run_ngspice(deck)
    vectors = read_raw(raw)
    time = vector(vectors, "time")
    if time[-1] < STOP * (1 - 1e-6):
        raise BenchError(f"the stress run stopped at {time[-1] * 1e6:.3f} us")
    (vmax, device, pair, when), per_phase = worst_difference(devices, vectors, time, PHASES)
    vdd = vector(vectors, "vdd")
    for phase, value in per_phase.items():
        print(f"vmax_{phase}_v = {value:.4f}")
    print(f"stress: worst device {device}, terminals {pair}, "
          f"at {when * 1e6:.3f} us", file=sys.stderr)
    print(f"devices = {len(devices)}")
    for cell, value in worst_by_cell(devices, vectors, time).items():
        print(f"vmax_cell_{cell}_v = {value:.4f}")
    pd = vector(vectors, "pd")
    for name, value in run_checks(vectors, time, vdd, pd, pd_release(time, pd, vdd)).items():
        print(f"{name} = {value}")
    print(f"vreg_over_vdd_v = {float((vector(vectors, 'xdut.vreg') - vdd).max()):.4f}")
    print(f"vmax_v = {vmax:.4f}")


if __name__ == "__main__":
    try:
        main()
    except BenchError as error:
        print(f"stress: {error}", file=sys.stderr)
        sys.exit(1)
