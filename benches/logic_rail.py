"""ctrl's kit cells on the logic rail VL with the rail, the clock gate and the shifters, at block level."""

import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from measure import WAKE_CLOCKS, crossings, mean, vector  # noqa: E402
from spicerun import BenchError, environment, read_raw, run_ngspice  # noqa: E402
from stress import device_peaks, flatten, parse_subcircuits  # noqa: E402

CELLS = ("bias", "logicrail", "clockgate", "levelshift_down", "levelshift_up", "ctrl")

# times in us
RAMP_UP = (0.0, 2.0)
RELEASE = 3.0
PG_EVENTS = ((7.05, 1), (8.05, 0), (8.55, 1))
CLOCK_PERIOD = 100e-9
SLEEP = 9.53
RAMP_DOWN = (11.0, 13.0)
RAMP_LOW_PD = (13.5, 15.5)
STOP = 20.0
PHASES = [("power_up", 0.0, RELEASE), ("wake", RELEASE, 7.0), ("pg", 7.0, SLEEP),
          ("pd_entry", SLEEP, RAMP_DOWN[0]), ("ramp_down", RAMP_DOWN[0], RAMP_LOW_PD[0]),
          ("ramp_pd_low", RAMP_LOW_PD[0], STOP)]

# the groups whose 1.8 V devices the row covers, and the bias cell reported on its own
GROUPS = {"rail": ("xrail",), "shifters": ("xclock", "xdown_pd", "xdown_ok", "xdown_pg", "xup_run",
                                          "xup_hold", "xup_ready"),
          "ctrl": ("xctrl",), "bias": ("xbias",)}

BLOCK = """withy-boost logic rail block: ctrl's kit cells on VL through wake, PG, PD entry and supply ramps
.include {header}
.include {netlist}
{includes}

* supply and reference through their source impedances: up with PD high, down in PD, up with PD low
vsupply vdd_source 0 pwl(0 0 {ramp_up1}u {{vdd}} {ramp_down0}u {{vdd}} {ramp_down1}u 0 {ramp_low0}u 0 {ramp_low1}u {{vdd}})
rsupply vdd_source VDD 1
vground VSS 0 0
vreference vref_source 0 pwl(0 0 {ramp_up1}u {{vref}} {ramp_down0}u {{vref}} {ramp_down1}u 0 {ramp_low0}u 0 {ramp_low1}u {{vref}})
rreference vref_source VREF 100

* 10 MHz clock with 1 ns edges
vclock clock_source 0 pulse(0 {{vdd}} 0.5u 1n 1n 49n 100n)
rclock clock_source CLK 1k

* PD follows the supply while high, released, raised again, then held low for the second ramp
vpd pd_source 0 pwl(0 0 {ramp_up1}u {{vdd}} {release}u {{vdd}} {release_edge}u 0 {sleep}u 0 {sleep_edge}u {{vdd}}
+ {ramp_down0}u {{vdd}} {ramp_down1}u 0 {ramp_low0}u 0)
rpd pd_source PD 10k

* PG from the comparator's output stage, 3 ns edges
vpg pg_source 0 pwl({pg_points})
rpg pg_source PG 10k

cw_clk CLK VSS 10f
cw_pd PD VSS 30f
cw_pg PG VSS 10f
cw_bias_ok BIAS_OK VSS 10f

* bias cell of main, IBN_CMP standing in for a rail output
xbias VDD VSS PD IBN_EA IBN_CMP BIAS_OK bias
xea_load IBN_EA IBN_EA VSS VSS sky130_fd_pr__nfet_01v8 W=16 L=16 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58

xrail VDD VSS VREF IBN_CMP PD BIAS_OK VL VL_OK logicrail
xclock VDD VSS VL CLK PD BIAS_OK VL_OK CLK_L ENABLE clockgate
xdown_pd VDD VSS VL PD PD_L levelshift_down
xdown_ok VDD VSS VL ENABLE OK_L levelshift_down
xdown_pg VDD VSS VL PG PG_L levelshift_down
xctrl CLK_L PD_L OK_L PG_L READY_L RUN_L HOLD_L CK_RUN VL VSS ctrl
xup_run VDD VSS VL RUN_L RUN levelshift_up
xup_hold VDD VSS VL HOLD_L HOLD levelshift_up
xup_ready VDD VSS VL READY_L READY levelshift_up

* loads: macro wire, and the drivers' first inverter on VREG at the top of its running range
cw_run RUN VSS 30f
cw_hold HOLD VSS 30f
cw_ready READY VSS 30f
cw_ck_run CK_RUN VSS 30f
vdrivers vreg_source 0 1.35
rdrivers vreg_source VREG 100
xfirst_p ck_first CK_RUN VREG VREG sky130_fd_pr__pfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xfirst_n ck_first CK_RUN VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
cw_first ck_first VSS 5f

* next stages on VDD: the soft start's RUN inverter and switch, the ea's and pdswitch's HOLD inverters, switches and tie
xrun_p run_b RUN VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26
xrun_n run_b RUN VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xrun_switch run_fb RUN run_refss VDD sky130_fd_pr__pfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
vrun_switch run_refss 0 0.6
rrun_switch run_fb run_refss 1meg
xhold_p hold_b HOLD VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26
xhold_n hold_b HOLD VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xhold_sp hold_fb HOLD hold_inp VDD sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xhold_sn hold_tap HOLD hold_inp VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
vhold_fb hold_fb 0 0.6
vhold_tap hold_tap 0 0.6
rhold_inp hold_inp 0 1meg
xhold_pdsw_p hold_b2 HOLD VDD VDD sky130_fd_pr__pfet_01v8_hvt L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xhold_pdsw_n hold_b2 HOLD VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.5 nf=1 ad=0.15 as=0.15 pd=1.58 ps=1.58
xhold_tie hold_tie HOLD VSS VSS sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
rhold_tie VDD hold_tie 10meg
cw_run_b run_b VSS 2f
cw_hold_b hold_b VSS 2f
cw_hold_b2 hold_b2 VSS 2f

{saves}
.control
set num_threads=1
tran 1n {stop}u 0 2n
rusage time
write {raw}
.endc
.end
"""

IPD = """withy-boost logic rail power-down current: PD high, clock running, rail, shifters and ctrl on their own supply
.include {header}
.include {netlist}
{includes}
vsupply VDD 0 {{vdd}}
vbias_supply VDD_BIAS 0 {{vdd}}
vground VSS 0 0
vreference vref_source 0 {{vref}}
rreference vref_source VREF 100
vclock clock_source 0 pulse(0 {{vdd}} 0.5u 1n 1n 49n 100n)
rclock clock_source CLK 1k
vpd pd_source 0 {{vdd}}
rpd pd_source PD 10k
vpg pg_source 0 0
rpg pg_source PG 10k
xbias VDD_BIAS VSS PD IBN_EA IBN_CMP BIAS_OK bias
xea_load IBN_EA IBN_EA VSS VSS sky130_fd_pr__nfet_01v8 W=16 L=16 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
xrail VDD VSS VREF IBN_CMP PD BIAS_OK VL VL_OK logicrail
xclock VDD VSS VL CLK PD BIAS_OK VL_OK CLK_L ENABLE clockgate
xdown_pd VDD VSS VL PD PD_L levelshift_down
xdown_ok VDD VSS VL ENABLE OK_L levelshift_down
xdown_pg VDD VSS VL PG PG_L levelshift_down
vcells VL VL_CELLS 0
xctrl CLK_L PD_L OK_L PG_L READY_L RUN_L HOLD_L CK_RUN VL_CELLS VSS ctrl
xup_run VDD VSS VL RUN_L RUN levelshift_up
xup_hold VDD VSS VL HOLD_L HOLD levelshift_up
xup_ready VDD VSS VL READY_L READY levelshift_up
cw_run RUN VSS 30f
cw_hold HOLD VSS 30f
cw_ready READY VSS 30f
cw_ck_run CK_RUN VSS 30f
.save v(VL) v(CLK) v(CLK_L) v(RUN) v(HOLD) v(READY) i(vsupply) i(vreference) i(vbias_supply) i(vcells)
.control
set num_threads=1
op
let cells_na = i(vcells) * 1e9
echo "cells_na = $&cells_na"
tran 1n {stop}u 0 5n
write {raw} v(VL) v(CLK) v(CLK_L) v(RUN) v(HOLD) v(READY) i(vsupply) i(vreference) i(vbias_supply)
.endc
.end
"""
IPD_STOP = 6.0
IPD_WINDOW = (2.0, 6.0)


def includes(root):
    paths = [os.path.join(root, "build/spice", f"{cell}.spice") for cell in CELLS]
    for path in paths:
        if not os.path.isfile(path):
            raise BenchError(f"missing netlist {path}: run make")
    return paths


def pg_points(vdd):
    points = ["0 0"]
    level = 0
    for time, value in PG_EVENTS:
        points.append(f"{time - 0.0015:g}u {level * vdd:g}")
        points.append(f"{time + 0.0015:g}u {value * vdd:g}")
        level = value
    return " ".join(points)


def devices_of(paths, netlist):
    texts = []
    for path in [netlist] + paths:
        with open(path) as handle:
            texts.append(handle.read())
    subcircuits = parse_subcircuits(texts)
    top = {"xbias": ("bias", "vdd vss pd ibn_ea ibn_cmp bias_ok"),
           "xrail": ("logicrail", "vdd vss vref ibn_cmp pd bias_ok vl vl_ok"),
           "xclock": ("clockgate", "vdd vss vl clk pd bias_ok vl_ok clk_l enable"),
           "xdown_pd": ("levelshift_down", "vdd vss vl pd pd_l"),
           "xdown_ok": ("levelshift_down", "vdd vss vl enable ok_l"),
           "xdown_pg": ("levelshift_down", "vdd vss vl pg pg_l"),
           "xctrl": ("ctrl", "clk_l pd_l ok_l pg_l ready_l run_l hold_l ck_run vl vss"),
           "xup_run": ("levelshift_up", "vdd vss vl run_l run"),
           "xup_hold": ("levelshift_up", "vdd vss vl hold_l hold"),
           "xup_ready": ("levelshift_up", "vdd vss vl ready_l ready")}
    devices = []
    for name, (model, nodes) in top.items():
        nodes = ["0" if node == "vss" else node for node in nodes.split()]
        devices += flatten(subcircuits, name, model, nodes)
    return devices


def worst_per_phase(devices, vectors, time, phases):
    """Largest terminal difference per phase and group, with the device and its terminals."""
    peaks = device_peaks(devices, vectors, time, [(phase, start * 1e-6, stop * 1e-6) for phase, start, stop in phases])
    worst = {}
    for (name, phase), (value, pair, when) in sorted(peaks.items()):
        group = next(g for g, prefixes in GROUPS.items() if name.split(".")[0] in prefixes)
        if value > worst.get((phase, group), (-1.0,))[0]:
            worst[(phase, group)] = (value, name, pair, when)
    return worst


def wake_figures(vectors, time, start, stop, label):
    """ctrl's wake on VL against the RTL: clocks from its BIAS_OK to RUN, CK_RUN's pulses before RUN, and VL.

    Thresholds are half of VL for ctrl's own pins and half of VDD for the shifted outputs."""
    window = (time >= start * 1e-6) & (time <= stop * 1e-6)
    t = time[window]
    vl = vector(vectors, "vl")[window]
    half_vl = 0.5 * vl
    half_vdd = 0.5 * vector(vectors, "vdd")[window]
    ok = crossings(t, vector(vectors, "ok_l")[window] - half_vl, 0.0, rising=True)
    run_l = crossings(t, vector(vectors, "run_l")[window] - half_vl, 0.0, rising=True)
    run = crossings(t, vector(vectors, "run")[window] - half_vdd, 0.0, rising=True)
    release = crossings(t, vector(vectors, "xctrl.reset_sync_1")[window] - half_vl, 0.0, rising=True)
    clock = crossings(t, vector(vectors, "clk_l")[window] - half_vl, 0.0, rising=True)
    pump = crossings(t, vector(vectors, "ck_run")[window] - half_vl, 0.0, rising=True)
    bias_ok = crossings(t, vector(vectors, "bias_ok")[window] - half_vdd, 0.0, rising=True)
    figures = {}
    if ok.size == 0 or run_l.size == 0 or run.size == 0 or release.size == 0:
        print(f"logic_rail: {label}: ctrl's BIAS_OK, reset release or RUN missing", file=sys.stderr)
        figures[f"{label}_run"] = 0
        return figures
    count = int(np.count_nonzero((clock > ok[0]) & (clock <= run_l[0])))
    first = clock[clock > release[0]]
    figures[f"{label}_run"] = 1
    figures[f"{label}_clocks"] = count
    figures[f"{label}_count_error"] = 0 if count in WAKE_CLOCKS else 1
    figures[f"{label}_ck_run_before_run"] = int(np.count_nonzero((pump > ok[0]) & (pump <= run_l[0] + 0.5 * CLOCK_PERIOD)))
    if bias_ok.size:
        figures[f"{label}_vl_ok_delay_us"] = round(float(ok[0] - bias_ok[0]) * 1e6, 3)
    figures[f"{label}_run_us"] = round(float(run[0]) * 1e6 - start, 3)
    figures[f"{label}_run_shift_ns"] = round(float(run[0] - run_l[0]) * 1e9, 2)
    figures[f"{label}_vl_at_first_clock_v"] = round(float(np.interp(first[0], t, vl)), 4) if first.size else 0.0
    figures[f"{label}_vl_at_release_v"] = round(float(np.interp(release[0], t, vl)), 4)
    return figures


def edges_between(time, signal, rising, start, stop):
    edges = crossings(time, signal, 0.0, rising=rising)
    return int(np.count_nonzero((edges > start) & (edges < stop)))


def ready_delays(vectors, time, events):
    """READY's edge after each PG edge, in clock periods.

    PG moves half a period after a clock edge, so the RTL's two-flop synchroniser gives 1.5 periods and the gates' delay."""
    ready = vector(vectors, "ready") - 0.5 * vector(vectors, "vdd")
    delays = []
    for when, level in events:
        edges = crossings(time, ready, 0.0, rising=bool(level))
        edges = edges[(edges > when * 1e-6) & (edges < when * 1e-6 + 5 * CLOCK_PERIOD)]
        delays.append(round(float(edges[0] - when * 1e-6) / CLOCK_PERIOD, 3) if edges.size else -1.0)
    return delays


def block(env, root, work):
    vdd = float(env["SIGNOFF_VDD"])
    paths = includes(root)
    devices = devices_of(paths, env["SIGNOFF_NETLIST"])
    nodes = sorted({node for _, _, terminals in devices for node in terminals if node != "0"})
    extra = ["vdd", "vref", "pd", "clk", "pg", "bias_ok", "vl", "clk_l", "pd_l", "ok_l", "pg_l", "run", "hold",
             "ready", "run_l", "hold_l", "ready_l", "ck_run", "vl_ok", "enable", "xctrl.reset_sync_1", "xctrl.run_q",
             "xctrl.wake_count_0", "xctrl.wake_count_3", "xctrl.pg_sync_1", "xrail.ng"]
    saved = nodes + [node for node in extra if node not in nodes]
    saves = [".save " + " ".join(f"v({n})" for n in saved[k:k + 20]) for k in range(0, len(saved), 20)]
    saves.append(".save i(vsupply) i(vreference) i(vdrivers)")
    deck = os.path.join(work, "logic_rail_block.sp")
    raw = os.path.join(work, "logic_rail_block.raw")
    if os.path.exists(raw):
        os.remove(raw)
    with open(deck, "w") as handle:
        handle.write(BLOCK.format(
            header=env["SIGNOFF_HEADER"], netlist=env["SIGNOFF_NETLIST"],
            includes="\n".join(f".include {path}" for path in paths),
            ramp_up1=f"{RAMP_UP[1]:g}", ramp_down0=f"{RAMP_DOWN[0]:g}", ramp_down1=f"{RAMP_DOWN[1]:g}",
            ramp_low0=f"{RAMP_LOW_PD[0]:g}", ramp_low1=f"{RAMP_LOW_PD[1]:g}", release=f"{RELEASE:g}",
            release_edge=f"{RELEASE + 0.001:g}", sleep=f"{SLEEP:g}", sleep_edge=f"{SLEEP + 0.001:g}",
            pg_points=pg_points(vdd), saves="\n".join(saves), stop=f"{STOP:g}", raw=raw))
    log = run_ngspice(deck)
    report(read_raw(raw), devices, vdd)
    print(f"tran_cpu_s = {cpu_seconds(log):.1f}")


def report(vectors, devices, vdd):
    time = vector(vectors, "time")
    if time[-1] < STOP * 1e-6 * 0.999:
        raise BenchError(f"the run stopped at {time[-1] * 1e6:.3f} us")

    vl = vector(vectors, "vl")
    for phase, start, stop in PHASES:
        mask = (time >= start * 1e-6) & (time <= stop * 1e-6)
        print(f"vl_min_{phase}_v = {vl[mask].min():.4f}")
        print(f"vl_max_{phase}_v = {vl[mask].max():.4f}")
    settled = (time >= 5.5e-6) & (time <= SLEEP * 1e-6)
    print(f"vl_min_clocking_v = {vl[settled].min():.4f}")
    print(f"vl_max_clocking_v = {vl[settled].max():.4f}")

    worst = worst_per_phase(devices, vectors, time, PHASES)
    overall = {}
    for (phase, group), (value, name, pair, when) in sorted(worst.items()):
        print(f"vmax_{phase}_{group}_v = {value:.4f}")
        print(f"logic_rail: {phase} {group}: {value:.4f} V on {name} {pair} at {when * 1e6:.4f} us", file=sys.stderr)
        if group != "bias" and value > overall.get(phase, (-1.0,))[0]:
            overall[phase] = (value, name, pair, when)
    for phase, (value, name, pair, when) in overall.items():
        print(f"logic_rail: worst in {phase}: {value:.4f} V on {name} {pair} at {when * 1e6:.4f} us", file=sys.stderr)
    print(f"vmax_v = {max(value for value, _, _, _ in overall.values()):.4f}")

    for label, start, stop in (("wake", RELEASE, SLEEP), ("ramp", RAMP_LOW_PD[0], STOP)):
        for name, value in wake_figures(vectors, time, start, stop, label).items():
            print(f"{name} = {value}")

    # power-down state held on the floor: outputs and the counter's flops at the end of the first PD
    at = RELEASE * 1e-6 - 10e-9
    state = {name: float(np.interp(at, time, vector(vectors, name)))
             for name in ("run", "hold", "ready", "xctrl.run_q", "xctrl.wake_count_0", "xctrl.wake_count_3",
                          "xctrl.reset_sync_1", "vl")}
    held = state["run"] < 0.1 * vdd and state["hold"] > 0.9 * vdd and state["ready"] < 0.1 * vdd and all(
        state[name] < 0.1 * state["vl"] for name in ("xctrl.run_q", "xctrl.wake_count_0", "xctrl.wake_count_3",
                                                     "xctrl.reset_sync_1"))
    print(f"pd_vl_v = {state['vl']:.4f}")
    print(f"pd_state_held = {int(held)}")

    # READY after PG, RUN and HOLD at PD entry, CK_RUN stopped in PD
    half = 0.5 * vector(vectors, "vdd")
    for (when, level), delay in zip(PG_EVENTS, ready_delays(vectors, time, PG_EVENTS)):
        print(f"ready_{'rise' if level else 'fall'}_{when:g}us_clocks = {delay}")
    run_falls = crossings(time, vector(vectors, "run") - half, 0.0, rising=False)
    hold_rises = crossings(time, vector(vectors, "hold") - half, 0.0, rising=True)
    first_wake = (RELEASE * 1e-6, SLEEP * 1e-6)
    print(f"run_rises_first_wake = {edges_between(time, vector(vectors, 'run') - half, True, *first_wake)}")
    print(f"hold_falls_first_wake = {edges_between(time, vector(vectors, 'hold') - half, False, *first_wake)}")
    print(f"ready_rises_first_wake = {edges_between(time, vector(vectors, 'ready') - half, True, *first_wake)}")
    entry = run_falls[(run_falls > SLEEP * 1e-6) & (run_falls < SLEEP * 1e-6 + 1e-6)]
    print(f"run_fall_after_pd_ns = {(entry[0] * 1e6 - SLEEP) * 1e3:.2f}" if entry.size else "run_fall_after_pd_ns = -1")
    entry = hold_rises[(hold_rises > SLEEP * 1e-6) & (hold_rises < SLEEP * 1e-6 + 1e-6)]
    print(f"hold_rise_after_pd_ns = {(entry[0] * 1e6 - SLEEP) * 1e3:.2f}" if entry.size else "hold_rise_after_pd_ns = -1")
    pump = vector(vectors, "ck_run") - 0.5 * vl
    print(f"ck_run_rises_in_pd = {edges_between(time, pump, True, SLEEP * 1e-6 + 50e-9, RAMP_DOWN[1] * 1e-6)}")

    # the drivers' first inverter on VREG while CK_RUN is high at VL
    high = vector(vectors, "ck_run") > 0.9 * vl
    high &= (time > 5.5e-6) & (time < SLEEP * 1e-6)
    if high.any():
        current = -vector(vectors, "i(vdrivers)")[high]
        print(f"first_stage_ck_high_na = {float(np.median(current)) * 1e9:.3f}")

    # supply and reference while clocking in run, bias cell and next stages included
    print(f"run_vdd_ua = {-mean(time, vector(vectors, 'i(vsupply)'), 5.5e-6, 7.0e-6) * 1e6:.3f}")
    print(f"run_vref_ua = {-mean(time, vector(vectors, 'i(vreference)'), 5.5e-6, 7.0e-6) * 1e6:.3f}")


def ipd(env, root, work):
    paths = includes(root)
    deck = os.path.join(work, "logic_rail_ipd.sp")
    raw = os.path.join(work, "logic_rail_ipd.raw")
    with open(deck, "w") as handle:
        handle.write(IPD.format(header=env["SIGNOFF_HEADER"], netlist=env["SIGNOFF_NETLIST"],
                                includes="\n".join(f".include {path}" for path in paths),
                                stop=f"{IPD_STOP:g}", raw=raw))
    log = run_ngspice(deck)
    for line in log.splitlines():
        if line.startswith("cells_na"):
            print(line.strip())
    vectors = read_raw(raw)
    time = vector(vectors, "time")
    start, stop = (t * 1e-6 for t in IPD_WINDOW)
    supply = -mean(time, vector(vectors, "i(vsupply)"), start, stop)
    reference = -mean(time, vector(vectors, "i(vreference)"), start, stop)
    bias = -mean(time, vector(vectors, "i(vbias_supply)"), start, stop)
    clock = vector(vectors, "clk_l")
    mask = (time >= start) & (time <= stop)
    print(f"ipd_vdd_na = {supply * 1e9:.3f}")
    print(f"ipd_vref_na = {reference * 1e9:.3f}")
    print(f"ipd_na = {(supply + reference) * 1e9:.3f}")
    print(f"ipd_bias_na = {bias * 1e9:.3f}")
    print(f"pd_vl_v = {mean(time, vector(vectors, 'vl'), start, stop):.4f}")
    print(f"clk_l_swing_mv = {(clock[mask].max() - clock[mask].min()) * 1e3:.3f}")


def cpu_seconds(log):
    for line in reversed(log.splitlines()):
        if "Total analysis time" in line:
            return float(line.split("=")[1])
    return -1.0


def main(argv):
    if len(argv) != 2 or argv[1] not in ("block", "ipd"):
        raise BenchError("usage: logic_rail.py block|ipd")
    env = environment("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD")
    root = os.getcwd()
    (block if argv[1] == "block" else ipd)(env, root, env["SIGNOFF_DIR"])


if __name__ == "__main__":
    try:
        main(sys.argv)
    except BenchError as error:
        print(f"logic_rail: {error}", file=sys.stderr)
        sys.exit(1)
