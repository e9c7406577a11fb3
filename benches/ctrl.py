"""The logic as kit-cell transistors against the RTL: every output edge of ctrl, in time."""

import math
import os
import re
import resource
import subprocess
import sys
from collections import namedtuple

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from spicerun import BenchError, environment, read_raw, run_ngspice  # noqa: E402

Edge = namedtuple("Edge", "signal time rising")

OUTPUTS = ("RUN", "HOLD", "READY", "CK_RUN")

# times in ns; CLK rises at CLOCK_DELAY + k CLOCK_PERIOD (its 50% point)
CLOCK_DELAY = 10.5
CLOCK_PERIOD = 100.0
CLOCK_EDGE = 1.0
STOP = 6000.0
TOLERANCE = 3.0

# whole clock periods with RUN and READY high and the inputs steady
STEADY = (3710.5, 4410.5)

# input changes at their 50% points, in the clock's low phase except the PD entry,
# which comes in the high phase to cut a pump pulse
EVENTS = [
    ("PD", 485.0, 0),
    ("BIAS_OK", 1085.0, 1),
    ("PG", 3485.0, 1),
    ("PG", 4485.0, 0),
    ("PG", 4985.0, 1),
    ("PD", 5535.0, 1),
]
INITIAL = {"PD": 1, "BIAS_OK": 0, "PG": 0}
INPUT_EDGE = {"PD": 1.0, "BIAS_OK": 3.0, "PG": 3.0}

DECK = """withy-boost ctrl: kit cells as transistors through PD release, wake, PG and PD entry
.include {header}
.include {netlist}
.include {root}/build/spice/ctrl.spice
vsupply VDD 0 {{vdd}}
vground VSS 0 0
vdrivers vreg_source 0 {{vdd / 2 + 0.35}}
rdrivers vreg_source VREG {vreg_ohm}

* inputs through their source impedances
vclock clock_source 0 pulse(0 {{vdd}} {clock_start}n {clock_edge}n {clock_edge}n {clock_high}n {clock_period}n)
rclock clock_source CLK 1k
{inputs}
cw_clk CLK VSS 10f
cw_pd PD VSS 30f
cw_bias_ok BIAS_OK VSS 10f
cw_pg PG VSS 10f

xdut CLK PD BIAS_OK PG READY RUN HOLD CK_RUN VDD VSS ctrl

* loads as in the macro: wire, READY's gate and the drivers
cw_run RUN VSS 30f
cw_hold HOLD VSS 30f
cw_ready READY VSS 30f
cw_ck_run CK_RUN VSS 30f
xready READY VSS VSS VDD VDD ready_buffered sky130_fd_sc_hd__inv_1
{ck_run_load}

.save v(PD) v(CLK) v(RUN) v(HOLD) v(READY) v(CK_RUN) i(vsupply)
.control
set num_threads=1
tran 1n {stop}n 0 5n
rusage time
write {raw} v(PD) v(CLK) v(RUN) v(HOLD) v(READY) v(CK_RUN) i(vsupply)
.endc
.end
"""

FIRST_STAGE = """xmp ck_first CK_RUN VREG VREG sky130_fd_pr__pfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmn ck_first CK_RUN VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
cw_first ck_first VSS 5f"""

# the whole pump on CK_RUN, so that its edges set the time step as they do in the macro
PUMP = """xdrivers CK_RUN BP1 BP2 VREG VSS drivers
xpump VREG VOUT BP1 BP2 VDD VSS doubler
cvreg VREG VSS 5p
cvout VOUT VSS 40p
iload VOUT VSS 5u
.ic v(VOUT)={vdd} v(xpump.N1)={vdd / 2 + 0.35} v(xpump.N2)={vdd}"""

STIMULUS = """`timescale 1ns / 1ps
module ctrl_edges;
  logic CLK = 1'b0;
  logic PD = 1'bx;
  logic BIAS_OK = 1'bx;
  logic PG = 1'bx;
  logic READY, RUN, HOLD, CK_RUN;

  ctrl dut (.CLK(CLK), .PD(PD), .BIAS_OK(BIAS_OK), .PG(PG),
            .READY(READY), .RUN(RUN), .HOLD(HOLD), .CK_RUN(CK_RUN));

  initial begin
    #{clock_start};
    forever begin
      CLK = 1'b1;
      #{clock_high};
      CLK = 1'b0;
      #{clock_low};
    end
  end

{monitors}
  initial begin
    #1 {{PD, BIAS_OK, PG}} = 3'b{pd}{bias_ok}{pg};
    #4 $display("state RUN %b HOLD %b READY %b CK_RUN %b", RUN, HOLD, READY, CK_RUN);
  end

  initial begin
{events}
    #{tail} $finish;
  end
endmodule
"""


def input_sources(vdd):
    """PWL sources for PD, BIAS_OK and PG, each through 10 kohm."""
    lines = []
    for name, level in INITIAL.items():
        edge = INPUT_EDGE[name]
        points = [f"0 {level * vdd:g}"]
        for signal, time, value in EVENTS:
            if signal != name:
                continue
            points.append(f"{time - edge / 2:g}n {level * vdd:g}")
            points.append(f"{time + edge / 2:g}n {value * vdd:g}")
            level = value
        source = name.lower() + "_source"
        lines.append(f"v{name.lower()} {source} 0 pwl({' '.join(points)})")
        lines.append(f"r{name.lower()} {source} {name} 10k")
    return "\n".join(lines)


def stimulus_text():
    monitors = "".join(
        f'  always @({name}) if ($realtime > 2) $display("edge {name} %b %0.3f", {name}, $realtime);\n'
        for name in OUTPUTS)
    events = []
    now = 0.0
    for signal, time, value in sorted(EVENTS, key=lambda event: event[1]):
        events.append(f"    #{time - now:g} {signal} = 1'b{value};")
        now = time
    return STIMULUS.format(
        bias_ok=INITIAL["BIAS_OK"], pg=INITIAL["PG"], pd=INITIAL["PD"],
        clock_start=f"{CLOCK_DELAY:g}", clock_high=f"{CLOCK_PERIOD / 2:g}",
        clock_low=f"{CLOCK_PERIOD / 2:g}", monitors=monitors, events="\n".join(events),
        tail=f"{STOP - now:g}")


EDGE_LINE = re.compile(r"edge (\w+) ([01]) (\d+(?:\.\d+)?)")
STATE_LINE = re.compile(r"state " + " ".join(rf"{name} ([01])" for name in OUTPUTS))


def parse_rtl(text):
    """Initial levels and edges from the RTL run; every line must be understood."""
    initial = None
    edges = []
    for line in text.splitlines():
        line = line.strip()
        if not line or line.startswith(("VCD info", "FST info")) or re.match(r"\S+:\d+: \$finish", line):
            continue
        match = STATE_LINE.fullmatch(line)
        if match:
            if initial is not None:
                raise BenchError("the RTL run printed its initial state twice")
            initial = dict(zip(OUTPUTS, (int(group) for group in match.groups())))
            continue
        match = EDGE_LINE.fullmatch(line)
        if not match or match.group(1) not in OUTPUTS:
            raise BenchError(f"RTL run: line not understood: {line!r}")
        edges.append(Edge(match.group(1), float(match.group(3)), match.group(2) == "1"))
    if initial is None:
        raise BenchError("the RTL run printed no initial state")
    for name in OUTPUTS:
        level = initial[name]
        for edge in (e for e in edges if e.signal == name):
            if edge.rising == bool(level):
                raise BenchError(f"RTL run: {name} repeats a level at {edge.time} ns")
            level = int(edge.rising)
    return initial, edges


def run_rtl(root, work):
    kit = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A/libs.ref/sky130_fd_sc_hd/verilog")
    source = os.path.join(work, "ctrl_edges.sv")
    program = os.path.join(work, "ctrl_edges.vvp")
    with open(source, "w") as handle:
        handle.write(stimulus_text())
    command = ["iverilog", "-g2012", "-DFUNCTIONAL", "-DUNIT_DELAY=", "-o", program, "-s", "ctrl_edges",
               os.path.join(kit, "primitives.v"), os.path.join(kit, "sky130_fd_sc_hd.v"),
               os.path.join(root, "rtl/ctrl.sv"), source]
    for step in (command, ["vvp", "-n", program]):
        result = subprocess.run(step, capture_output=True, text=True)
        if result.returncode != 0:
            raise BenchError(f"{step[0]} failed: {(result.stderr or result.stdout).strip()[:300]}")
    with open(os.path.join(work, "ctrl_edges.log"), "w") as handle:
        handle.write(result.stdout)
    return parse_rtl(result.stdout)


def detect_edges(signal, time, voltage, vdd):
    """Edges at the 50% crossing, each confirmed by reaching 30% or 70% of VDD."""
    low, middle, high = 0.3 * vdd, 0.5 * vdd, 0.7 * vdd
    if voltage[0] <= low:
        start = 0
    elif voltage[0] >= high:
        start = 1
    else:
        raise BenchError(f"{signal} starts at {voltage[0]:.3f} V, neither low nor high")
    level = start
    edges = []
    crossing = None
    for k in range(1, len(time)):
        v0, v1 = voltage[k - 1], voltage[k]
        if (v0 - middle) * (v1 - middle) <= 0 and v0 != v1:
            crossing = time[k - 1] + (middle - v0) * (time[k] - time[k - 1]) / (v1 - v0)
        if level == 0 and v1 >= high or level == 1 and v1 <= low:
            level = 1 - level
            edges.append(Edge(signal, crossing * 1e9, bool(level)))
    return start, edges


def compare(expected, measured, tolerance=TOLERANCE, delays=None):
    """Error messages for every edge missing, extra, early or late against the RTL.

    The delay of every matched edge is added to delays[signal] when a dict is given.
    """
    errors = []
    signals = sorted({edge.signal for edge in expected} | {edge.signal for edge in measured})
    for signal in signals:
        wanted = sorted((e for e in expected if e.signal == signal), key=lambda e: e.time)
        seen = sorted((e for e in measured if e.signal == signal), key=lambda e: e.time)
        used = set()
        for index, edge in enumerate(wanted):
            start = wanted[index - 1].time if index > 0 else -math.inf
            stop = wanted[index + 1].time if index + 1 < len(wanted) else math.inf
            candidates = [k for k, other in enumerate(seen)
                          if k not in used and other.rising == edge.rising and start < other.time < stop]
            direction = "rise" if edge.rising else "fall"
            if not candidates:
                errors.append(f"{signal} {direction} at {edge.time:.3f} ns is missing")
                continue
            best = min(candidates, key=lambda k: abs(seen[k].time - edge.time))
            used.add(best)
            delay = seen[best].time - edge.time
            if delays is not None:
                delays.setdefault(signal, []).append(delay)
            if delay < 0:
                errors.append(f"{signal} {direction} at {edge.time:.3f} ns came {-delay:.3f} ns early")
            elif delay > tolerance:
                errors.append(f"{signal} {direction} at {edge.time:.3f} ns came {delay:.3f} ns late")
        for k, other in enumerate(seen):
            if k not in used:
                direction = "rise" if other.rising else "fall"
                errors.append(f"{signal} extra {direction} at {other.time:.3f} ns")
    return errors


def run_falls(edges, pd_time, pd_voltage, vdd):
    """RUN falls while the PD pin is low."""
    count = 0
    for edge in edges:
        if edge.signal == "RUN" and not edge.rising:
            if np.interp(edge.time * 1e-9, pd_time, pd_voltage) < 0.5 * vdd:
                count += 1
    return count


def supply_current(time, vectors):
    """Mean VDD current of the logic and its loads over STEADY."""
    names = [name for name in vectors if "vsupply" in name]
    if len(names) != 1:
        raise BenchError("the supply current was not saved")
    start, stop = (t * 1e-9 for t in STEADY)
    mask = (time >= start) & (time <= stop)
    if mask.sum() < 10:
        raise BenchError("too few points in the steady-state window")
    integrate = getattr(np, "trapezoid", None) or np.trapz
    charge = integrate(vectors[names[0]][mask], time[mask])
    return -charge / (time[mask][-1] - time[mask][0])


def header_options(path):
    """The .option lines of the sign-off header, which carry the [spice] options."""
    with open(path) as handle:
        return [line.strip() for line in handle if line.lower().startswith(".option")]


def cpu_seconds(log):
    """CPU time of the analyses, from ngspice's own count."""
    matches = re.findall(r"Total analysis time \(seconds\) = ([0-9.eE+-]+)", log)
    if not matches:
        raise BenchError("ngspice printed no analysis time")
    return float(matches[-1])


def main(argv):
    pump = "--pump" in argv[1:]
    env = environment("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD")
    root = os.getcwd()
    work = env["SIGNOFF_DIR"]
    vdd = float(env["SIGNOFF_VDD"])
    logic = os.path.join(root, "build/spice/ctrl.spice")
    if not os.path.isfile(logic):
        raise BenchError(f"missing {logic}: run make logic")

    options = header_options(env["SIGNOFF_HEADER"])
    print(f"ctrl: solver options in the header: {'; '.join(options) or 'none'}", file=sys.stderr)

    initial, expected = run_rtl(root, work)

    deck = os.path.join(work, "ctrl.sp")
    raw = os.path.join(work, "ctrl.raw")
    if os.path.exists(raw):
        os.remove(raw)
    with open(deck, "w") as handle:
        handle.write(DECK.format(
            header=env["SIGNOFF_HEADER"], netlist=env["SIGNOFF_NETLIST"], root=root,
            clock_start=f"{CLOCK_DELAY - CLOCK_EDGE / 2:g}", clock_edge=f"{CLOCK_EDGE:g}",
            clock_high=f"{CLOCK_PERIOD / 2 - CLOCK_EDGE:g}", clock_period=f"{CLOCK_PERIOD:g}",
            inputs=input_sources(vdd), stop=f"{STOP:g}", raw=raw,
            ck_run_load=PUMP if pump else FIRST_STAGE, vreg_ohm=100 if pump else 1))
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    log = run_ngspice(deck)
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    vectors = read_raw(raw)
    time = vectors["time"]
    if time[-1] < STOP * 1e-9 * 0.999:
        raise BenchError(f"the run stopped at {time[-1] * 1e9:.1f} ns")

    errors = []
    measured = []
    for name in OUTPUTS:
        start, edges = detect_edges(name, time, vectors[name.lower()], vdd)
        if start != initial[name]:
            errors.append(f"{name} starts at {start}, the RTL at {initial[name]}")
        measured += edges
    delays = {}
    errors += compare(expected, measured, delays=delays)
    for name in OUTPUTS:
        if delays.get(name):
            print(f"ctrl: {name} delays {min(delays[name]):.3f} to {max(delays[name]):.3f} ns", file=sys.stderr)
    falls = run_falls(measured, time, vectors["pd"], vdd)

    current = supply_current(time, vectors)

    for message in errors:
        print(f"ctrl: {message}", file=sys.stderr)
    print(f"edges = {len(expected)}")
    print(f"edge_errors = {len(errors)}")
    print(f"run_falls = {falls}")
    print(f"idd_ua = {current * 1e6:.3f}")
    print(f"tran_cpu_s = {cpu_seconds(log):.2f}")
    print(f"cpu_s = {after.ru_utime + after.ru_stime - before.ru_utime - before.ru_stime:.2f}")
    if errors or falls:
        raise BenchError(f"{len(errors)} edge errors and {falls} RUN falls in PD-low against the RTL")


if __name__ == "__main__":
    try:
        main(sys.argv)
    except BenchError as error:
        print(f"ctrl: {error}", file=sys.stderr)
        sys.exit(1)
