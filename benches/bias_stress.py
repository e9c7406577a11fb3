"""The bias cell alone through power-up in PD, PD release, steady state and PD entry, with its startup loads."""

import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from measure import crossings, mean, vector  # noqa: E402
from spicerun import BenchError, environment, read_raw, run_ngspice  # noqa: E402
from stress import device_peaks, flatten, parse_subcircuits, worst_of  # noqa: E402

# times in us
RAMP = 2.0
RELEASE = 3.0
SLEEP = 10.0
STOP = 13.0
PHASES = [("power_up", 0.0, RELEASE), ("release", RELEASE, 8.0), ("steady", 8.0, SLEEP),
          ("pd_entry", SLEEP, STOP)]
PD_WINDOWS = {"ipd_before_na": (2.5, RELEASE), "ipd_after_na": (12.0, STOP)}
STEADY = (8.0, SLEEP)
WATCHED = ("xbias.start", "xbias.check_b", "xbias.check", "xbias.pd_b")

DECK = """withy-boost bias block: power-up in PD, PD release, steady state and PD entry, the startup bench's loads
.include {header}
.include {netlist}
* the kicks read here last a few ns, so the default truncation tolerance is kept
.option trtol=7

* supply through its source impedance, up with PD high
vsupply vdd_source 0 pwl(0 0 {ramp}u {{vdd}})
rsupply vdd_source VDD 1
vground VSS 0 0

* PD from a kit inverter on VDD, as from the logic that drives the pin: released and raised again
vpd_in pd_in_source 0 pwl(0 0 {release}u 0 {release_edge}u {{vdd}} {sleep}u {{vdd}} {sleep_edge}u 0)
rpd_in pd_in_source PD_IN 1k
xpd_driver PD_IN VSS VSS VDD VDD PD sky130_fd_sc_hd__inv_1
* the macro's PD net also reaches ctrl, the ea, pdswitch and pgcomp
cw_pd PD VSS 30f

vbias VDD VDD_BIAS 0
xbias VDD_BIAS VSS PD IBN_EA IBN_CMP BIAS_OK bias

* the ea's reference diode with its resistor, pgcomp's diode, and BIAS_OK's load
vsense_ea IBN_EA EA_LOAD 0
xea_load EA_LOAD EA_LOAD EA_R VSS sky130_fd_pr__nfet_01v8 W=16 L=16 nf=1
+ ad=4.64 as=4.64 pd=32.58 ps=32.58 nrd=0.018 nrs=0.018
xea_r VSS EA_R VSS sky130_fd_pr__res_high_po W=1 L=900
vsense_cmp IBN_CMP CMP_LOAD 0
xcmp_load CMP_LOAD CMP_LOAD VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=16 nf=1
+ ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725
xok_load BIAS_OK VSS sky130_fd_pr__cap_mim_m3_1 W=4 L=4 MF=1

{saves}
.control
set num_threads=1
tran 0.5n {stop}u 0 0.5n
rusage time
write {raw}
.endc
.end
"""


def edge_delay(time, cause, effect, level, cause_rising, effect_rising, after):
    """Time from cause's first crossing of level after `after` to effect's next crossing in its own sense."""
    starts = crossings(time, cause - level, 0.0, rising=cause_rising)
    starts = starts[starts > after]
    if starts.size == 0:
        raise BenchError("the causing edge is missing")
    ends = crossings(time, effect - level, 0.0, rising=effect_rising)
    ends = ends[ends > starts[0]]
    if ends.size == 0:
        raise BenchError("the following edge is missing")
    return float(ends[0] - starts[0])


def main():
    env = environment("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD")
    vdd = float(env["SIGNOFF_VDD"])
    with open(env["SIGNOFF_NETLIST"]) as handle:
        subcircuits = parse_subcircuits([handle.read()])
    devices = flatten(subcircuits, "xbias", "bias", "vdd_bias 0 pd ibn_ea ibn_cmp bias_ok".split())
    nodes = sorted({node for _, _, terminals in devices for node in terminals if node != "0"})
    saved = nodes + [node for node in ("vdd", "pd", "pd_in") if node not in nodes]
    saves = [".save " + " ".join(f"v({n})" for n in saved[k:k + 20]) for k in range(0, len(saved), 20)]
    saves.append(".save i(vbias) i(vsense_ea) i(vsense_cmp)")

    deck = os.path.join(env["SIGNOFF_DIR"], "bias_stress.sp")
    raw = os.path.join(env["SIGNOFF_DIR"], "bias_stress.raw")
    if os.path.exists(raw):
        os.remove(raw)
    with open(deck, "w") as handle:
        handle.write(DECK.format(header=env["SIGNOFF_HEADER"], netlist=env["SIGNOFF_NETLIST"], ramp=f"{RAMP:g}",
                                 release=f"{RELEASE:g}", release_edge=f"{RELEASE + 0.001:g}",
                                 sleep=f"{SLEEP:g}", sleep_edge=f"{SLEEP + 0.001:g}", stop=f"{STOP:g}",
                                 saves="\n".join(saves), raw=raw))
    run_ngspice(deck)
    vectors = read_raw(raw)
    time = vector(vectors, "time")
    if time[-1] < STOP * 1e-6 * (1 - 1e-6):
        raise BenchError(f"the run stopped at {time[-1] * 1e6:.3f} us")

    peaks = device_peaks(devices, vectors, time, [(phase, start * 1e-6, stop * 1e-6) for phase, start, stop in PHASES])
    for phase, _, _ in PHASES:
        value, name, pair, when = worst_of(peaks, phase)
        print(f"vmax_{phase}_v = {value:.4f}")
        print(f"bias_stress: {phase}: {value:.4f} V on {name} {pair} at {when * 1e6:.4f} us", file=sys.stderr)
    for name, _, _ in devices:
        value, _, pair, when = worst_of({key: peak for key, peak in peaks.items() if key[0] == name})
        label = name.split(".")[-1].lstrip("x")
        print(f"vmax_{label}_v = {value:.4f}")
        print(f"bias_stress: {name} {pair} {value:.4f} V at {when * 1e6:.4f} us", file=sys.stderr)
    for node in WATCHED:
        wave = vector(vectors, node)
        label = node.split(".")[-1]
        print(f"{label}_min_v = {wave.min():.4f}")
        print(f"{label}_max_v = {wave.max():.4f}")

    pd = vector(vectors, "pd")
    bias_ok = vector(vectors, "bias_ok")
    release_us = edge_delay(time, pd, bias_ok, 0.5 * vdd, False, True, (RELEASE - 0.5) * 1e-6) * 1e6
    entry_ns = edge_delay(time, pd, bias_ok, 0.5 * vdd, True, False, (SLEEP - 0.5) * 1e-6) * 1e9
    print(f"bias_ok_rise_us = {release_us:.4f}")
    print(f"bias_ok_fall_ns = {entry_ns:.3f}")
    supply = vector(vectors, "i(vbias)")
    for label, (start, stop) in PD_WINDOWS.items():
        print(f"{label} = {mean(time, supply, start * 1e-6, stop * 1e-6) * 1e9:.3f}")
    print(f"ibn_ea_ua = {mean(time, vector(vectors, 'i(vsense_ea)'), *(t * 1e-6 for t in STEADY)) * 1e6:.4f}")
    print(f"ibn_cmp_ua = {mean(time, vector(vectors, 'i(vsense_cmp)'), *(t * 1e-6 for t in STEADY)) * 1e6:.4f}")
    value, name, pair, when = worst_of(peaks)
    print(f"bias_stress: worst {value:.4f} V on {name} {pair} at {when * 1e6:.4f} us", file=sys.stderr)
    print(f"vmax_v = {value:.4f}")


if __name__ == "__main__":
    try:
        main()
    except BenchError as error:
        print(f"bias_stress: {error}", file=sys.stderr)
        sys.exit(1)
