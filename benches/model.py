"""Real-number model at one corner: block runs give its parameters, then its wake is held to the macro's."""

import math
import os
import re
import subprocess
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from measure import crossings, mean, pd_release, wake  # noqa: E402
from spicerun import BenchError, environment, read_raw, run_ngspice  # noqa: E402

CENTRE_CODE = 8
VREG_LEVELS = (1.20, 1.40)
VREG_RUN = 1.27
LOADS = (5e-6, 15e-6)
CLOCK_HZ = 10e6
CORE_WINDOW_S = 1.5e-6
MID_HZ = 500e3
LOW_HZ = 10e3
SWITCH_LEVELS = (1.6, 1.7, 1.8, 1.9, 2.0, 2.1, 2.2, 2.3, 2.4, 2.5, 2.6, 2.7)
MODEL_LOADS = (1e-6, 5e-6)
WAKE_LOAD = 5e-6
RELEASE_US = 1.0
WAKE_ROW_PCT = 20.0
SETTLE_WINDOW_US = 1.0
LONGEST_RUN_US = 9.0
MODEL_WINDOW_US = (11.5, 13.5)
HOLD_RELEASE_US = 0.2
HOLD_STOP_US = 8.2
HOLD_FINAL_US = 1.0
HOLD_LEVELS = (0.1, 0.9)
HOLD_SLOPE_S = 50e-9
KIT_VERILOG = ("verilog/primitives.v", "verilog/sky130_fd_sc_hd.v")

BITS = """.param bit0={code - 2 * floor(code / 2)}
.param bit1={floor(code / 2) - 2 * floor(code / 4)}
.param bit2={floor(code / 4) - 2 * floor(code / 8)}
.param bit3={floor(code / 8)}
"""

DIVIDER = """withy-boost model parameters: divider ratio per code
.include {header}
.include {netlist}
.param code={centre}
{bits}
vsupply vdd 0 {{vdd}}
vtrim0 trim0_drive 0 {{vdd * bit0}}
vtrim1 trim1_drive 0 {{vdd * bit1}}
vtrim2 trim2_drive 0 {{vdd * bit2}}
vtrim3 trim3_drive 0 {{vdd * bit3}}
rtrim0 trim0_drive trim0 10k
rtrim1 trim1_drive trim1 10k
rtrim2 trim2_drive trim2 10k
rtrim3 trim3_drive trim3 10k
vtop top 0 2.5
xdut top 0 vdd trim0 trim1 trim2 trim3 fb tap96 tap92 divider
xfb_load 0 fb 0 0 sky130_fd_pr__nfet_01v8 W=2 L=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145
+ sa=0 sb=0 sd=0 mult=1 m=1

* the same behind pdswitch, VOUT swept with HOLD low
vout_sweep vout_run 0 2.5
xswitch_run vdd 0 vout_run 0 0 top_run pdswitch
xrun top_run 0 vdd trim0 trim1 trim2 trim3 fb_run tap96_run tap92_run divider
xfb_run_load 0 fb_run 0 0 sky130_fd_pr__nfet_01v8 W=2 L=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145
+ nrs=0.145 sa=0 sb=0 sd=0 mult=1 m=1

* and with HOLD high, where pdswitch ties VOUT to VDD under the load
xswitch_hold vdd 0 vout_hold 0 vdd top_hold pdswitch
xhold top_hold 0 vdd trim0 trim1 trim2 trim3 fb_hold tap96_hold tap92_hold divider
iload_hold vout_hold 0 {load}
xfb_hold_load 0 fb_hold 0 0 sky130_fd_pr__nfet_01v8 W=2 L=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145
+ nrs=0.145 sa=0 sb=0 sd=0 mult=1 m=1

* the kit resistor's voltage law diverges from a zero start, so the solver starts from the ideal string
.nodeset v(fb)=1.2 v(tap96)=1.25 v(tap92)=1.304 v(top_run)=2.5 v(fb_run)=1.2 v(tap96_run)=1.25 v(tap92_run)=1.304
.nodeset v(vout_hold)={{vdd}} v(top_hold)={{vdd}} v(fb_hold)={{0.48 * vdd}} v(tap96_hold)={{0.5 * vdd}}
+ v(tap92_hold)={{0.5217 * vdd}}
{tap_nodesets}

.control
set num_threads=1
let code = 0
while code < 16
  alterparam code = $&code
  reset
  op
  let ratio = v(fb) / v(top)
  echo "ratio_$&code = $&ratio"
  let code = code + 1
end
let string_ohm = v(top) / (-vtop#branch)
echo "string_ohm = $&string_ohm"
alterparam code = {centre}
reset
op
let hold_vout = v(vout_hold)
let hold_top = v(top_hold)
echo "hold_vout_v = $&hold_vout"
echo "hold_top_v = $&hold_top"
dc vout_sweep {sweep_start} {sweep_stop} 0.05
{drop_measures}
.endc
.end
"""

CORE_COPY = """vclock_{name} clock_{name} 0 pulse(0 {{vdd}} 0 1n 1n 49n 100n)
rclock_{name} clock_{name} ck_{name} 1k
vreg_{name} vreg_src_{name} 0 {vreg}
rreg_{name} vreg_src_{name} vreg_{name} 10
xcore_{name} ck_{name} vdd vreg_{name} vout_{name} vdd 0 core
xdecap_{name} vout_{name} 0 decap
iload_{name} vout_{name} 0 {load}
.ic v(vout_{name})={start}
"""

CORE = """withy-boost model parameters: pump output at a fixed VREG, two loads, two VREG levels
.include {header}
.include {netlist}
vsupply vdd 0 {{vdd}}
{copies}
.control
set num_threads=1
save {saves}
tran 0.2n {stop}u 0 0.5n
{measures}
.endc
.end
"""

PASS = """withy-boost model parameters: pass device gate law and dropout, through the core with its clock stopped
.include {header}
.include {netlist}
vsupply vdd 0 {{vdd}}

* gate swept at the running VREG
vng_sweep ng_sweep 0 0
vreg_sweep vreg_sweep 0 {vreg}
xcore_sweep 0 ng_sweep vreg_sweep vout_sweep vdd 0 core

* gate at VSS, VREG loaded
xcore_on 0 0 vreg_on vout_on vdd 0 core
iload_on vreg_on 0 {current}

.control
set num_threads=1
op
let dropout = v(vdd) - v(vreg_on)
echo "dropout_v = $&dropout"
dc vng_sweep 0 {vdd} 2m
let ipass = i(vreg_sweep)
let gm = -deriv(ipass)
meas dc ng_light when ipass={light}
meas dc ng_heavy when ipass={heavy}
meas dc gm_light find gm at=ng_light
meas dc gm_heavy find gm at=ng_heavy
echo "gm_light_s = $&gm_light"
echo "gm_heavy_s = $&gm_heavy"
.endc
.end
"""

EA = """withy-boost model parameters: ea offset, mid-band gain and slew, its output on the pass gate
.include {header}
.include {netlist}
vsupply vdd 0 {{vdd}}
vload_vreg vreg_load 0 {vreg}

* small-signal copy in an inverting dc loop that opens above a few mHz, OUT near its running level
ibias vdd ibn 1u
vrefss refss 0 {{vref}}
vhold_tap vreg 0 {{vdd / 2}}
xea vdd 0 fb refss vreg out ibn 0 0 ea
xload 0 out vreg_load vout_load vdd 0 core
eloop loop_dc 0 out 0 -1
vloop loop loop_dc {{vref + vdd - 0.7}}
lloop loop fb 1e9
cloop fb ac_in 1
vac ac_in 0 0 ac 1

* large-signal copy: FB stepped 0.3 V either side of REFSS
ibias_step vdd ibn_step 1u
vfb_step fb_drive 0 pwl(0 {{vref - 0.3}} 0.3u {{vref - 0.3}} 0.301u {{vref + 0.3}} 2.3u {{vref + 0.3}} 2.301u {{vref - 0.3}})
rfb_step fb_drive fb_step 1k
xstep vdd 0 fb_step refss vreg out_step ibn_step 0 0 ea
xload_step 0 out_step vreg_load vout_step vdd 0 core

.control
set num_threads=1
op
let offset = v(fb) - v(refss)
echo "offset_v = $&offset"
ac lin 1 {mid_hz} {mid_hz}
let mid = real(abs(v(out)))
echo "mid_gain = $&mid"
ac lin 1 {low_hz} {low_hz}
let low = real(abs(v(out)))
echo "low_gain = $&low"
tran 2n 4.3u 0 10n
meas tran rise_start when v(out_step)=0.6 rise=1 td=0.3u
meas tran rise_end when v(out_step)=1.2 rise=1 td=0.3u
meas tran fall_start when v(out_step)=1.2 fall=1 td=2.3u
meas tran fall_end when v(out_step)=0.6 fall=1 td=2.3u
let slew_up = 0.6 / (rise_end - rise_start)
let slew_down = 0.6 / (fall_end - fall_start)
echo "slew_up_v_per_s = $&slew_up"
echo "slew_down_v_per_s = $&slew_down"
.endc
.end
"""

BIAS = """withy-boost model parameters: bias start from PD release
.include {header}
.include {netlist}
vsupply vdd 0 {{vdd}}
vpd pd_drive 0 pwl(0 {{vdd}} {release}u {{vdd}} {release_end}u 0)
rpd pd_drive pd 10k
xbias vdd 0 pd ibn_ea ibn_cmp bias_ok bias

* outputs into diode loads like the ea and comparator inputs, BIAS_OK into a logic gate
xea_load ibn_ea ibn_ea ea_r 0 sky130_fd_pr__nfet_01v8 W=16 L=16 nf=1
+ ad=4.64 as=4.64 pd=32.58 ps=32.58 nrd=0.018 nrs=0.018
xea_r 0 ea_r 0 sky130_fd_pr__res_high_po W=1 L=900
xcmp_load ibn_cmp ibn_cmp 0 0 sky130_fd_pr__nfet_01v8 W=4 L=16 nf=1
+ ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725
xok_load bias_ok 0 0 vdd vdd bias_ok_n sky130_fd_sc_hd__inv_1

.control
set num_threads=1
save v(bias_ok) v(pd)
tran 2n {stop}u 0 10n
meas tran ok when v(bias_ok)={half} rise=1
let start = ok - {release}u
echo "bias_start_s = $&start"
.endc
.end
"""

SOFTSTART = """withy-boost model parameters: soft-start time constant from RUN
.include {header}
.include {netlist}
vsupply vdd 0 {{vdd}}
vreference vref 0 {{vref}}

* FB as the divider's tap at VOUT = VDD behind 0.67 Mohm, RUN at {run}us
vfb fb_drive 0 {{{beta} * vdd}}
xfb fb_drive fb 0 sky130_fd_pr__res_xhigh_po W=0.69 L=230
vrun run_drive 0 pwl(0 0 {run}u 0 {run_end}u {{vdd}})
rrun run_drive run 10k
xdut vdd 0 vref run fb refss softstart

* the ea as REFSS's load, both inputs on REFSS as when the loop tracks it, so that its tail follows and
* the input pair's gate capacitance is bootstrapped as in the macro; its output on the pass gate
ibias vdd ibn 1u
vhold_tap vreg_tap 0 {{vdd / 2}}
xea vdd 0 refss refss vreg_tap ea_out ibn 0 0 ea
vload_vreg vreg_load 0 {vreg}
xload 0 ea_out vreg_load vout_load vdd 0 core

.control
set num_threads=1
save v(refss) v(fb) v(vref)
tran 2n {stop}u 0 5n
meas tran start find v(refss) at={run}u
meas tran target find v(vref) at={run}u
let level = start + 0.632 * (target - start)
meas tran crossed when v(refss)=level rise=1 td={run}u
let tau = crossed - {run}u
echo "softstart_tau_s = $&tau"
echo "refss_start_v = $&start"
.endc
.end
"""

PGCOMP = """withy-boost model parameters: power-good thresholds on a VOUT ramp up and down
.include {header}
.include {netlist}
vsupply vdd 0 {{vdd}}
vreference vref 0 {{vref}}
ibn vdd ibn 0.25u

* 0.1 V/us away from the thresholds and 5 mV/us within 15 mV of each, where the comparator's delay
* moves a threshold by about 0.1%
vout drive 0 pwl(0 2.30 0.5u 2.30 1.35u 2.385 7.35u 2.415 7.8u 2.46 8.3u 2.46 9.75u 2.315 15.75u 2.285 16.1u 2.25)
rout drive vout 1k
vpd pd_drive 0 0
rpd pd_drive pd 10k
rhold pd_drive hold 10k
rtrim3 vdd trim3 10k
xswitch vdd 0 vout pd hold top pdswitch
xdivider top 0 vdd 0 0 0 trim3 fb tap96 tap92 divider
xcomp vdd 0 vref tap96 tap92 ibn pd out pgcomp
xfb_load 0 fb 0 0 sky130_fd_pr__nfet_01v8 W=2 L=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145
+ sa=0 sb=0 sd=0 mult=1 m=1
xout_load 0 out 0 0 sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29
+ sa=0 sb=0 sd=0 mult=1 m=1

.control
set num_threads=1
save v(vout) v(out)
tran 10n 16.1u 0 20n
meas tran rise_v find v(vout) when v(out)={half} rise=1
meas tran fall_v find v(vout) when v(out)={half} fall=1 td=8.3u
echo "pg_rise_v = $&rise_v"
echo "pg_fall_v = $&fall_v"
.endc
.end
"""

DIVIDER_STEP = """withy-boost model parameters: the divider's tap behind pdswitch after a VOUT step
.include {header}
.include {netlist}
vsupply vdd 0 {{vdd}}
vout drive 0 pwl(0 2.3 {step}u 2.3 {step_end}u 2.5)
rout drive vout 1k
rtrim3 vdd trim3 10k
xswitch vdd 0 vout 0 0 top pdswitch
xdivider top 0 vdd 0 0 0 trim3 fb tap96 tap92 divider
xfb_load 0 fb 0 0 sky130_fd_pr__nfet_01v8 W=2 L=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145
+ sa=0 sb=0 sd=0 mult=1 m=1
.nodeset v(top)=2.3 v(fb)=1.104 v(tap96)=1.15 v(tap92)=1.2

.control
set num_threads=1
save v(fb)
tran 1n {stop}u 0 5n
meas tran start find v(fb) at={step}u
meas tran final find v(fb) at={stop}u
let level = start + 0.632 * (final - start)
meas tran crossed when v(fb)=level rise=1 td={step}u
let tau = crossed - {step}u
echo "divider_tau_s = $&tau"
.endc
.end
"""

HOLD = """withy-boost model parameters: the hold loop from PD release, VREG against time with the pump's clock stopped
.include {header}
.include {netlist}
vsupply vdd 0 {{vdd}}
vreference vref 0 {{vref}}
vpd pd_drive 0 pwl(0 {{vdd}} {release}u {{vdd}} {release_end}u 0)
rpd pd_drive pd 10k
rtrim3 vdd trim3 10k

* the macro's wake up to RUN: bias, ea and pdswitch with HOLD high, REFSS following FB
xbias vdd 0 pd ibn_ea ibn_cmp bias_ok bias
xcmp_load ibn_cmp ibn_cmp 0 0 sky130_fd_pr__nfet_01v8 W=4 L=16 nf=1
+ ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725
xok_load bias_ok 0 0 vdd vdd bias_ok_n sky130_fd_sc_hd__inv_1
xsoftstart vdd 0 vref 0 fb refss softstart
xea vdd 0 fb refss vreg ng ibn_ea pd vdd ea
xcore 0 ng vreg vout vdd 0 core
xdecap vout 0 decap
iload vout 0 {load}
xswitch vdd 0 vout pd vdd top pdswitch
xdivider top 0 vdd 0 0 0 trim3 fb tap96 tap92 divider
cw_vreg vreg 0 40f
cw_ng ng 0 15f
cw_fb fb 0 10f
cw_refss refss 0 10f

.control
set num_threads=1
save v(vreg) v(pd)
tran 2n {stop}u 0 10n
write {raw} v(vreg) v(pd)
.endc
.end
"""

MACRO = """withy-boost model check: the macro's wake at code 8 with 5 uA, stopped once the wake can be read
.include {header}
.include {netlist}
.include {root}/top/boost.spice
.include {root}/build/spice/ctrl.spice
.param v_start = {{vdd}} t_rise = 10n t_clock = 0.5u t_wake = {release}u t_step = 20u t_sleep = 30u t_fall = 40u
.param t_supply = 35u dvdd = 0 iload = 5u iload_step = 5u trim0 = 0 trim1 = 0 trim2 = 0 trim3 = 1
.include {root}/benches/macro.spice
.include {root}/benches/trim_pins.spice
xdut VDD VSS VOUT CLK VREF PD TRIM0 TRIM1 TRIM2 TRIM3 READY boost
.save v(vdd) v(pd) v(vout) v(ready)
.control
set num_threads=1
tran 2n {stop}u 0 5n
write {raw} v(vdd) v(pd) v(vout) v(ready)
.endc
.end
"""

# the model's parameters in the order of its tables, each a key of block_parameters and the model's name
TABLE_NAMES = (
    ("bias_start_s", "BIAS_START_S"), ("softstart_tau_s", "SOFTSTART_TAU_S"), ("string_ohm", "STRING_OHM"),
    ("offset_v", "EA_OFFSET_V"), ("mid_gain", "EA_MID_GAIN"), ("slew_v_per_s", "EA_SLEW_V_PER_S"),
    ("zero_hz", "EA_ZERO_HZ"), ("pass_ron_ohm", "PASS_RON_OHM"), ("gm_heavy_s", "PASS_GM_S"),
    ("current_heavy_a", "PASS_GM_CURRENT_A"), ("gm_exponent", "PASS_GM_EXPONENT"), ("drive_a", "PUMP_DRIVE_A"),
    ("rout_low_ohm", "PUMP_ROUT_LOW_OHM"), ("rout_high_ohm", "PUMP_ROUT_HIGH_OHM"),
    ("rout_floor_ohm", "PUMP_ROUT_FLOOR_OHM"), ("cout_f", "COUT_F"), ("ripple_share", "RIPPLE_SHARE"),
    ("ripple_fixed_v", "RIPPLE_FIXED_V"), ("pg_rise_v", "PG_RISE_V"), ("pg_fall_v", "PG_FALL_V"),
    ("tie_ohm", "TIE_OHM"), ("divider_tau_s", "DIVIDER_TAU_S"), ("hold_delay_s", "HOLD_DELAY_S"),
    ("hold_slew_v_per_s", "HOLD_SLEW_V_PER_S"), ("hold_tau_s", "HOLD_TAU_S"),
    ("hold_vreg_ratio", "HOLD_VREG_RATIO"),
)
CODES = 16

# a difference between a corner's own parameters and its process table is judged against the larger of
# the table's value and these floors, because these parameters can sit near zero
TABLE_FLOORS = {"offset_v": 1e-4, "ripple_fixed_v": 1e-4, "drive_a": 1e-7, "hold_delay_s": 1e-8, "drops": 1e-4}


def figures(text, names):
    """The values that a run echoed as "name = number", each of the names required."""
    found = {}
    for match in re.finditer(r"^\s*(\w+)\s*=\s*(\S+)\s*$", text, re.M):
        try:
            found[match.group(1).lower()] = float(match.group(2))
        except ValueError:
            continue
    missing = [name for name in names if name not in found]
    if missing:
        raise BenchError(f"the run printed no {', '.join(missing)}")
    values = {name: found[name] for name in names}
    bad = [name for name, value in values.items() if not math.isfinite(value)]
    if bad:
        raise BenchError(f"the run printed a value that is not finite for {', '.join(bad)}")
    return values


def output_resistance(vout_light, vout_heavy, light, heavy):
    """Pump output resistance from the output at two load currents."""
    if heavy <= light:
        raise BenchError("the heavy load must exceed the light one")
    rout = (vout_light - vout_heavy) / (heavy - light)
    if rout <= 0:
        raise BenchError(f"the output rose with the load ({vout_light:.4f} V to {vout_heavy:.4f} V)")
    return rout


def pump_current(early, late, ripple_pp, load, cout):
    """The pump's mean output current and its ripple over a window still settling, from the means of
    its two halves: the load plus what charges the output, and the peak to peak less the drift."""
    slope = (late - early) / (0.5 * CORE_WINDOW_S)
    return load + cout * slope, max(ripple_pp - abs(slope) * CORE_WINDOW_S, 0.0)


def ripple_law(ripples, loads, clock_hz, cout):
    """Share of I / (2 f C) and fixed term of the ripple, from its peak to peak at two loads.

    The pump delivers its charge through the flying capacitors' own resistance over much of each half
    period, so the output sees less than the whole step of I / (2 f C)."""
    if len(ripples) != 2 or loads[1] <= loads[0]:
        raise BenchError("the ripple law needs two loads, the second heavier")
    steps = [load / (2 * clock_hz * cout) for load in loads]
    share = (ripples[1] - ripples[0]) / (steps[1] - steps[0])
    if share <= 0:
        raise BenchError(f"the ripple fell with the load ({1e3 * ripples[0]:.2f} to {1e3 * ripples[1]:.2f} mV)")
    return share, ripples[0] - share * steps[0]


def gm_exponent(gm_light, gm_heavy, current_light, current_heavy):
    """Exponent n in gm = gm_heavy (I / I_heavy)^n, from the gate law at two currents."""
    if min(gm_light, gm_heavy) <= 0 or current_heavy <= current_light:
        raise BenchError(f"pass transconductance {gm_light:.3g} S and {gm_heavy:.3g} S cannot be fitted")
    return math.log(gm_heavy / gm_light) / math.log(current_heavy / current_light)


def zero_frequency(low_gain, low_hz, mid_gain):
    """Frequency of the nulling zero, where the Miller integrator's asymptote meets the mid-band gain."""
    if mid_gain <= 0 or low_gain <= mid_gain:
        raise BenchError(f"the amplifier's gain of {low_gain:.3g} at {low_hz:g} Hz is not above its mid-band "
                         f"gain of {mid_gain:.3g}")
    return low_gain * low_hz / mid_gain


def settling_time(upper, lower, slew, tau):
    """Time that VREG takes from upper to lower volts short of its target, slewing at slew until it is
    within slew * tau of the target and then settling with tau."""
    corner = slew * tau
    if corner <= lower:
        return (upper - lower) / slew
    if corner >= upper:
        return tau * math.log(upper / lower)
    return (upper - corner) / slew + tau * math.log(corner / lower)


def settling_area(upper, slew, tau):
    """Area between VREG and its target from upper volts short of it onwards, under the same law."""
    corner = slew * tau
    if corner >= upper:
        return upper * tau
    return (upper * upper - corner * corner) / (2 * slew) + corner * tau


def hold_response(time, vreg, pd, supply):
    """Start delay from PD release, slew, time constant and target of VREG under the hold loop.

    The target is the mean over the run's last microsecond and the slew is the fastest fall over
    HOLD_SLOPE_S on the way there. The loop rings about its target, so the time constant is taken from
    the area between VREG and the target after VREG has fallen a tenth of the way, as the one that gives
    the same area with that slew; the delay is when such a response must start to cross the tenth when
    VREG does."""
    if not (np.all(np.isfinite(vreg)) and np.all(np.isfinite(time))):
        raise BenchError("the hold run's VREG is not a number")
    release = pd_release(time, pd, supply)
    stop = time[-1]
    if stop - release < 2 * HOLD_FINAL_US * 1e-6:
        raise BenchError(f"the hold run ends {1e6 * (stop - release):.2f} us after PD release")
    target = mean(time, vreg, stop - HOLD_FINAL_US * 1e-6, stop)
    span = supply - target
    if span < 0.1 * supply:
        raise BenchError(f"VREG stayed at {target:.3f} V under the hold loop, within a tenth of the supply")
    after = time > release
    times = []
    for share in HOLD_LEVELS:
        level = supply - share * span
        falls = crossings(time[after], vreg[after], level, rising=False)
        if falls.size == 0:
            raise BenchError(f"VREG never fell through {level:.3f} V under the hold loop")
        times.append(float(falls[0]))
    grid = np.arange(times[0], times[-1] + HOLD_SLOPE_S, 0.1 * HOLD_SLOPE_S)
    level = np.interp(grid, time, vreg)
    steps = int(round(HOLD_SLOPE_S / (grid[1] - grid[0])))
    slew = float(np.max(level[:-steps] - level[steps:])) / HOLD_SLOPE_S
    if slew <= 0:
        raise BenchError("VREG did not fall under the hold loop")
    upper = (1 - HOLD_LEVELS[0]) * span
    area = mean(time, vreg - target, times[0], stop) * (stop - times[0])
    if area <= settling_area(upper, slew, 0.0):
        raise BenchError(f"VREG settled under the hold loop faster than its slew of {slew:.3g} V/s allows")
    low, high = 0.0, 1e-9
    while settling_area(upper, slew, high) < area:
        high *= 2
        if high > 1.0:
            raise BenchError("VREG under the hold loop has no time constant below a second")
    for _ in range(80):
        middle = 0.5 * (low + high)
        if settling_area(upper, slew, middle) < area:
            low = middle
        else:
            high = middle
    tau = 0.5 * (low + high)
    delay = times[0] - release - settling_time(span, upper, slew, tau)
    return {"hold_delay_s": max(delay, 0.0), "hold_slew_v_per_s": slew, "hold_tau_s": tau,
            "hold_vreg_ratio": target / supply}


def wake_error_pct(model_us, transistor_us):
    if transistor_us <= 0 or model_us <= 0:
        raise BenchError(f"wake times must be positive: model {model_us} us, transistors {transistor_us} us")
    return 100.0 * abs(model_us - transistor_us) / transistor_us


def transistor_stop_us(model_wake_us):
    """Run end: the release, the longest wake that still meets the row, and a window to read the final level,
    but no more than the longest run.

    A transistor wake longer than model / (1 - row) is a miss whatever its length, so the run need not
    go further, and a wake that has not ended by then fails the bench."""
    return min(RELEASE_US + model_wake_us / (1 - WAKE_ROW_PCT / 100) + SETTLE_WINDOW_US, LONGEST_RUN_US)


def wake_us(time, vout, ready, vdd, pd, final):
    release = pd_release(time, pd, vdd)
    return 1e6 * (wake(time, vout, ready, vdd, release, final) - release)


def transistor_wake(vectors, stop_us):
    time = vectors["time"]
    final = mean(time, vectors["vout"], (stop_us - SETTLE_WINDOW_US) * 1e-6, stop_us * 1e-6)
    return wake_us(time, vectors["vout"], vectors["ready"], vectors["vdd"], vectors["pd"], final), final


def read_samples(text):
    """Time (s), VOUT, READY, VDD and PD from the model testbench's "sample" lines."""
    rows = []
    for line in text.splitlines():
        if line.startswith("sample "):
            fields = line.split()[1:]
            if len(fields) != 5:
                raise BenchError(f"garbled sample line: {line}")
            rows.append([float(field) for field in fields])
    if len(rows) < 10:
        raise BenchError("the model testbench printed no samples")
    table = np.array(rows)
    if not np.all(np.isfinite(table)):
        raise BenchError("the model's output is not a number")
    return {"time": table[:, 0], "vout": table[:, 1], "ready": table[:, 2], "vdd": table[:, 3], "pd": table[:, 4]}


def model_wake(vectors):
    time = vectors["time"]
    final = mean(time, vectors["vout"], *(t * 1e-6 for t in MODEL_WINDOW_US))
    return wake_us(time, vectors["vout"], vectors["ready"], vectors["vdd"], vectors["pd"], final), final


def compile_model(root, work, params, testbench, output, defines=()):
    """Icarus build of the model with its logic as the kit's cells' Verilog models."""
    pdk = os.environ.get("PDK_ROOT", "/opt/pdk")
    kit = [os.path.join(pdk, "sky130A/libs.ref/sky130_fd_sc_hd", path) for path in KIT_VERILOG]
    command = ["iverilog", "-g2012", "-DFUNCTIONAL", "-DUNIT_DELAY=#1", f'-DBOOST_PARAMS="{params}"',
               *[f"-D{define}" for define in defines], "-I", os.path.join(root, "model"), "-o", output,
               *kit, os.path.join(root, "rtl/ctrl.sv"), os.path.join(root, "model/boost.sv"), testbench]
    result = subprocess.run(command, capture_output=True, text=True, cwd=work)
    if result.returncode != 0:
        raise BenchError(f"iverilog failed: {result.stderr.strip()[:400]}")


def run_model(executable, arguments, work):
    result = subprocess.run(["vvp", "-n", executable, *arguments], capture_output=True, text=True, cwd=work)
    if result.returncode != 0 or "ERROR" in result.stdout or "ERROR" in result.stderr:
        detail = [line for line in (result.stdout + result.stderr).splitlines() if "ERROR" in line][:3]
        raise BenchError(f"the model run failed: {'; '.join(detail) or result.returncode}")
    return result.stdout


def run_deck(deck):
    """One ngspice batch run with its standard output kept apart, since notes on the error stream can
    land inside an echoed line."""
    base = os.path.splitext(deck)[0]
    with open(base + ".log", "w") as out, open(base + ".err", "w") as err:
        result = subprocess.run(["ngspice", "-b", deck], stdout=out, stderr=err, cwd=os.path.dirname(deck))
    with open(base + ".log") as out, open(base + ".err") as err:
        text, notes = out.read(), err.read()
    errors = [line for line in (text + notes).splitlines()
              if re.search(r"\berror\b|aborted|timestep too small|iteration limit|failed", line, re.I)]
    if result.returncode != 0 or errors:
        detail = "; ".join(errors[:3]) or f"exit code {result.returncode}"
        raise BenchError(f"ngspice failed on {deck}: {detail}")
    return text


class Blocks:
    def __init__(self, env, root):
        self.env = env
        self.root = root
        self.work = env["SIGNOFF_DIR"]

    def run(self, name, template, names, **fields):
        deck = os.path.join(self.work, f"model_{name}.sp")
        with open(deck, "w") as handle:
            handle.write(template.format(header=self.env["SIGNOFF_HEADER"], netlist=self.env["SIGNOFF_NETLIST"],
                                         root=self.root, **fields))
        return figures(run_deck(deck), names)

    def waveform(self, name, template, names, supply, **fields):
        """Time, VREG and PD from a run that writes them to its raw file."""
        deck = os.path.join(self.work, f"model_{name}.sp")
        raw = os.path.join(self.work, f"model_{name}.raw")
        with open(deck, "w") as handle:
            handle.write(template.format(header=self.env["SIGNOFF_HEADER"], netlist=self.env["SIGNOFF_NETLIST"],
                                         raw=raw, **fields))
        run_deck(deck)
        vectors = read_raw(raw)
        missing = [vector for vector in ("time", *names) if vector not in vectors]
        if missing:
            raise BenchError(f"{raw} holds no {', '.join(missing)}")
        return {"time": vectors["time"], "vreg": vectors[names[0]], "pd": vectors[names[1]], "supply": supply}


def tap_nodesets(vdd):
    ideal = [0.48 / (1 + 0.006 * (code - 8)) for code in range(16)]
    return "\n".join(".nodeset " + " ".join(f"v({copy}.t{code})={top * ratio:.4f}" for code, ratio in enumerate(ideal))
                     for copy, top in (("xdut", 2.5), ("xrun", 2.5), ("xhold", vdd)))


def drop_measures():
    lines = []
    for index, level in enumerate(SWITCH_LEVELS):
        lines += [f"meas dc top_{index} find v(top_run) at={level}", f"let drop_{index} = {level} - top_{index}",
                  f'echo "drop_{index}_v = $&drop_{index}"']
    return "\n".join(lines)


def block_parameters(blocks, vdd, temp, vref):
    p = {"vdd": vdd, "temp": temp, "vref": vref}

    # divider
    names = ([f"ratio_{code}" for code in range(16)] + ["string_ohm", "hold_vout_v", "hold_top_v"]
             + [f"drop_{index}_v" for index in range(len(SWITCH_LEVELS))])
    divider = blocks.run("divider", DIVIDER, names, centre=CENTRE_CODE, bits=BITS, tap_nodesets=tap_nodesets(vdd),
                         load=WAKE_LOAD, sweep_start=SWITCH_LEVELS[0], sweep_stop=SWITCH_LEVELS[-1] + 0.05,
                         drop_measures=drop_measures())
    ratios = [divider[f"ratio_{code}"] for code in range(CODES)]
    p["ratios"] = ratios
    p["string_ohm"] = divider["string_ohm"]
    p["drops"] = [divider[f"drop_{index}_v"] for index in range(len(SWITCH_LEVELS))]
    p["switch_drop_v"] = divider[f"drop_{SWITCH_LEVELS.index(2.5)}_v"]
    # the tie's resistance, from VDD to VOUT under the load and the divider's current
    p["tie_ohm"] = (vdd - divider["hold_vout_v"]) / (WAKE_LOAD + divider["hold_top_v"] / divider["string_ohm"])
    beta = ratios[CENTRE_CODE]

    # pump at two VREG levels and two loads
    copies, saves, measures = [], [], []
    for level_index, vreg in enumerate(VREG_LEVELS):
        for load_index, load in enumerate(LOADS):
            name = f"v{level_index}l{load_index}"
            copies.append(CORE_COPY.format(name=name, vreg=vreg, load=load, start=2 * vreg - load * 5e3))
            saves += [f"v(vout_{name})", f"i(vreg_{name})"]
            measures += [f"meas tran mean_{name} avg v(vout_{name}) from=2.5u to=4u",
                         f"meas tran early_{name} avg v(vout_{name}) from=2.5u to=3.25u",
                         f"meas tran late_{name} avg v(vout_{name}) from=3.25u to=4u",
                         f"meas tran pp_{name} pp v(vout_{name}) from=2.5u to=4u",
                         f"meas tran ivreg_{name} avg i(vreg_{name}) from=2.5u to=4u",
                         f'echo "vout_{name} = $&mean_{name}"', f'echo "early_{name} = $&early_{name}"',
                         f'echo "late_{name} = $&late_{name}"', f'echo "pp_{name} = $&pp_{name}"',
                         f'echo "ivreg_{name} = $&ivreg_{name}"']
    names = [f"{kind}_v{i}l{j}" for kind in ("vout", "early", "late", "pp", "ivreg") for i in range(2) for j in range(2)]
    core = blocks.run("core", CORE, names, copies="\n".join(copies), saves=" ".join(saves), stop=4,
                      measures="\n".join(measures))
    p["cout_f"] = blocks_cout(blocks)
    routs, drives, laws = [], [], []
    for i in range(2):
        pumped, ripples = [], []
        for j, load in enumerate(LOADS):
            current, ripple = pump_current(core[f"early_v{i}l{j}"], core[f"late_v{i}l{j}"], core[f"pp_v{i}l{j}"],
                                           load, p["cout_f"])
            pumped.append(current)
            ripples.append(ripple)
            # the source sinks what the pass would supply: twice the pump's current plus the drivers' own
            drives.append(-core[f"ivreg_v{i}l{j}"] - 2 * current)
        routs.append(output_resistance(core[f"vout_v{i}l0"], core[f"vout_v{i}l1"], *pumped))
        laws.append(ripple_law(ripples, pumped, CLOCK_HZ, p["cout_f"]))
    p["rout_low_ohm"], p["rout_high_ohm"] = routs
    p["rout_floor_ohm"] = 0.5 * min(routs)
    p["pump_rout_ohm"] = float(np.interp(VREG_RUN, VREG_LEVELS, routs))
    p["drive_a"] = float(np.mean(drives))
    p["ripple_share"] = float(np.mean([law[0] for law in laws]))
    p["ripple_fixed_v"] = float(np.mean([law[1] for law in laws]))

    # pass device at the running VREG, at the currents of 1 uA and 5 uA loads
    divider_current = 2.5 / p["string_ohm"]
    currents = [2 * (load + divider_current) + p["drive_a"] for load in MODEL_LOADS]
    passing = blocks.run("pass", PASS, ["dropout_v", "gm_light_s", "gm_heavy_s"], vreg=VREG_RUN, vdd=vdd,
                         current=f"{currents[1]:.4e}", light=f"{currents[0]:.4e}", heavy=f"{currents[1]:.4e}")
    p["pass_ron_ohm"] = passing["dropout_v"] / currents[1]
    p["gm_heavy_s"] = passing["gm_heavy_s"]
    p["current_heavy_a"] = currents[1]
    p["gm_exponent"] = gm_exponent(passing["gm_light_s"], passing["gm_heavy_s"], *currents)

    # amplifier
    amplifier = blocks.run("ea", EA, ["offset_v", "mid_gain", "low_gain", "slew_up_v_per_s", "slew_down_v_per_s"],
                           vreg=VREG_RUN, mid_hz=MID_HZ, low_hz=LOW_HZ)
    p["offset_v"] = amplifier["offset_v"]
    p["mid_gain"] = amplifier["mid_gain"]
    p["zero_hz"] = zero_frequency(amplifier["low_gain"], LOW_HZ, amplifier["mid_gain"])
    p["slew_v_per_s"] = min(amplifier["slew_up_v_per_s"], amplifier["slew_down_v_per_s"])

    # bias, soft-start and power-good
    half = f"{0.5 * vdd:g}"
    p["bias_start_s"] = blocks.run("bias", BIAS, ["bias_start_s"], release=0.5, release_end=0.501, stop=5,
                                   half=half)["bias_start_s"]
    p["softstart_tau_s"] = blocks.run("softstart", SOFTSTART, ["softstart_tau_s"], beta=f"{beta:.6f}", vreg=VREG_RUN, run=1.0,
                                      run_end=1.001, stop=4.5)["softstart_tau_s"]
    p["divider_tau_s"] = blocks.run("divider_step", DIVIDER_STEP, ["divider_tau_s"], step=0.5, step_end=0.51,
                                    stop=3)["divider_tau_s"]
    pg = blocks.run("pgcomp", PGCOMP, ["pg_rise_v", "pg_fall_v"], half=half)
    p.update(pg)

    # hold loop
    p.update(hold_response(**blocks.waveform("hold", HOLD, ["vreg", "pd"], vdd, load=WAKE_LOAD,
                                             release=HOLD_RELEASE_US, release_end=HOLD_RELEASE_US + 0.001,
                                             stop=HOLD_STOP_US)))
    check_parameters(p)
    return p


def blocks_cout(blocks):
    """The decap's capacitance at this corner, from its current at 1 MHz."""
    deck = """withy-boost model parameters: output decap
.include {header}
.include {netlist}
vtest vout 0 dc 2.5 ac 1
xdecap vout 0 decap
.control
set num_threads=1
ac lin 1 1meg 1meg
let cout = real(abs(i(vtest))) / (2 * pi * 1e6)
echo "cout_f = $&cout"
.endc
.end
"""
    return blocks.run("decap", deck, ["cout_f"])["cout_f"]


def check_parameters(p):
    """Ranges that only a broken run leaves, so that a garbled figure never reaches the model."""
    limits = {"bias_start_s": (1e-8, 5e-6), "softstart_tau_s": (0.1e-6, 3e-6), "string_ohm": (0.5e6, 10e6),
              "mid_gain": (0.01, 100), "zero_hz": (1e3, 1e7), "tie_ohm": (0, 1e6),
              "divider_tau_s": (1e-9, 3e-6), "slew_v_per_s": (1e4, 1e9), "pass_ron_ohm": (1, 1e5),
              "gm_heavy_s": (1e-6, 1e-2), "rout_low_ohm": (100, 1e6), "rout_high_ohm": (100, 1e6),
              "cout_f": (10e-12, 100e-12), "pg_rise_v": (2.0, 2.6), "pg_fall_v": (2.0, 2.6),
              "drive_a": (-5e-6, 100e-6), "ripple_share": (0.01, 20.0), "ripple_fixed_v": (-0.01, 0.02),
              "hold_delay_s": (0, 4e-6), "hold_slew_v_per_s": (1e4, 1e9), "hold_tau_s": (1e-9, 5e-6),
              "hold_vreg_ratio": (0.2, 0.9)}
    for name, (low, high) in limits.items():
        if not low <= p[name] <= high:
            raise BenchError(f"{name} = {p[name]:.4g} is outside {low:g} to {high:g}")
    if p["pg_fall_v"] >= p["pg_rise_v"]:
        raise BenchError(f"the power-good thresholds are swapped ({p['pg_rise_v']:.4f} V rising, "
                         f"{p['pg_fall_v']:.4f} V falling)")
    if len(p["ratios"]) != CODES or any(not 0.3 < ratio < 0.7 for ratio in p["ratios"]):
        raise BenchError(f"divider ratios out of range: {p['ratios']}")
    if len(p["drops"]) != len(SWITCH_LEVELS):
        raise BenchError(f"{len(p['drops'])} pdswitch drops for {len(SWITCH_LEVELS)} levels")


def table_rows():
    """The model's name of each row of a table: the parameters, then the ratio of each code and the drop at
    each level."""
    return ([name for _, name in TABLE_NAMES] + [f"RATIO + {code}" for code in range(CODES)]
            + [f"DROP + {index}" for index in range(len(SWITCH_LEVELS))])


def table_column(p):
    return [p[key] for key, _ in TABLE_NAMES] + list(p["ratios"]) + list(p["drops"])


# one element at a time, because Icarus 12 (Debian's, first on CI's PATH) refuses an assignment pattern
# to a whole array
def sv_assignments(values):
    return " ".join(f"values[{index}] = {value:.6e};" for index, value in enumerate(values))


def sv_array_function(name, values):
    return [f"function automatic real {name}(input int index);", f"  real values [0:{len(values) - 1}];",
            f"  {sv_assignments(values)}", "  return values[index];", "endfunction", ""]


def table_text(first_line, source, points):
    """The model's parameters as a table over temperature and supply.

    points maps (temperature, supply) to block_parameters' result, and must fill the grid of its
    temperatures and supplies. A table of one point holds the parameters at every temperature and supply."""
    temps = sorted({temp for temp, _ in points})
    supplies = sorted({supply for _, supply in points})
    missing = [(temp, supply) for temp in temps for supply in supplies if (temp, supply) not in points]
    if missing:
        raise BenchError(f"the table has no point at {', '.join(f'{t:g} C {v:g} V' for t, v in missing)}")
    ordered = [points[(temp, supply)] for temp in temps for supply in supplies]
    if len({p["vref"] for p in ordered}) != 1:
        raise BenchError("the table's points were run at different references")
    for p in ordered:
        check_parameters(p)
    columns = [table_column(p) for p in ordered]
    rows = table_rows()
    lines = [f"// {first_line}; do not edit",
             f'localparam string PARAMETER_SOURCE = "{source}";',
             f"localparam int TEMP_POINTS = {len(temps)};",
             f"localparam int SUPPLY_POINTS = {len(supplies)};",
             f"localparam real VREF_V = {ordered[0]['vref']:.4f};",
             f"localparam real PUMP_VREG_LOW_V = {VREG_LEVELS[0]:.3f};",
             f"localparam real PUMP_VREG_HIGH_V = {VREG_LEVELS[1]:.3f};",
             f"localparam int DROP_LEVELS = {len(SWITCH_LEVELS)};"]
    lines += [f"localparam int {name} = {index};" for index, (_, name) in enumerate(TABLE_NAMES)]
    lines += [f"localparam int RATIO = {len(TABLE_NAMES)};", f"localparam int DROP = {len(TABLE_NAMES) + CODES};",
              f"localparam int NAMES = {len(rows)};", ""]
    lines += sv_array_function("table_temp", temps)
    lines += sv_array_function("table_supply", supplies)
    lines += sv_array_function("drop_level", SWITCH_LEVELS)
    lines += ["// points run over the supplies at each temperature in turn",
              "function automatic real table_value(input int name, input int point);",
              f"  real values [0:{len(ordered) - 1}];", "  case (name)"]
    lines += [f"    {row}: begin {sv_assignments([column[index] for column in columns])} end"
              for index, row in enumerate(rows)]
    lines += ["    default: return 0.0;", "  endcase", "  return values[point];", "endfunction", ""]
    return "\n".join(lines)


def write_parameters(path, corner, p):
    text = table_text(f"generated by benches/model.py at corner {corner} from its block runs "
                      f"(signoff sim signoff/boost.toml model --corner {corner})", corner,
                      {(p["temp"], p["vdd"]): p})
    with open(path, "w") as handle:
        handle.write(text)


def numbers(text, expected, where):
    fields = re.findall(r"values\[(\d+)\] = ([^;]*);", text)
    if [int(index) for index, _ in fields] != list(range(len(fields))) or re.sub(
            r"values\[\d+\] = [^;]*;", "", text).strip():
        raise BenchError(f"{where}: the values are not assigned in order from 0")
    try:
        values = [float(field) for _, field in fields]
    except ValueError:
        raise BenchError(f"{where}: a value is not a number") from None
    if len(values) != expected or not all(math.isfinite(value) for value in values):
        raise BenchError(f"{where}: {len(values)} values, not {expected} finite ones")
    return values


def read_table(text):
    """Axes and rows of a table that table_text wrote."""
    sizes = dict(re.findall(r"^localparam int (TEMP_POINTS|SUPPLY_POINTS) = (\d+);$", text, re.M))
    if len(sizes) != 2:
        raise BenchError("the table gives no TEMP_POINTS and SUPPLY_POINTS")
    temp_points, supply_points = int(sizes["TEMP_POINTS"]), int(sizes["SUPPLY_POINTS"])
    axes = {}
    for name, count in (("table_temp", temp_points), ("table_supply", supply_points)):
        found = re.search(rf"function automatic real {name}\(input int index\);\s*real values \[0:\d+\];"
                          rf"\n  ((?:values\[\d+\] = [^;\n]*; ?)*)\n", text)
        if not found:
            raise BenchError(f"the table has no {name}")
        axes[name] = numbers(found.group(1), count, name)
        if any(high <= low for low, high in zip(axes[name], axes[name][1:])):
            raise BenchError(f"{name} does not rise: {axes[name]}")
    rows = {}
    for row, values in re.findall(r"^    (\w+(?: \+ \d+)?): begin (.*) end$", text, re.M):
        rows[row] = numbers(values, temp_points * supply_points, row)
    missing = [row for row in table_rows() if row not in rows]
    if missing:
        raise BenchError(f"the table has no row {', '.join(missing[:3])}")
    return {"temps": axes["table_temp"], "supplies": axes["table_supply"], "rows": rows}


def bracket(axis, value):
    """The two points of an axis around a value, and the weight of the upper one, held at the ends."""
    if len(axis) == 1:
        return 0, 0, 0.0
    low = 0
    while low < len(axis) - 2 and value > axis[low + 1]:
        low += 1
    weight = (value - axis[low]) / (axis[low + 1] - axis[low])
    return low, low + 1, min(max(weight, 0.0), 1.0)


def interpolate(table, row, temp, supply):
    """A row of the table at a temperature and supply, piecewise linear in each, as the model reads it."""
    values = table["rows"][row]
    count = len(table["supplies"])
    t0, t1, wt = bracket(table["temps"], temp)
    v0, v1, wv = bracket(table["supplies"], supply)
    return ((1 - wt) * ((1 - wv) * values[t0 * count + v0] + wv * values[t0 * count + v1])
            + wt * ((1 - wv) * values[t1 * count + v0] + wv * values[t1 * count + v1]))


def table_difference(p, table, temp, supply):
    """Largest difference (%) between a point's own parameters and the table read at that point, and its row."""
    floors = [TABLE_FLOORS.get(key, 0.0) for key, _ in TABLE_NAMES] + [0.0] * CODES + [TABLE_FLOORS["drops"]] * len(
        SWITCH_LEVELS)
    worst, worst_row = -1.0, None
    for row, own, floor in zip(table_rows(), table_column(p), floors):
        read = interpolate(table, row, temp, supply)
        difference = 100 * abs(own - read) / max(abs(read), floor, 1e-30)
        if difference > worst:
            worst, worst_row = difference, row
    return worst, worst_row


def main():
    env = environment("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_CORNER", "SIGNOFF_PROCESS",
                      "SIGNOFF_VDD", "SIGNOFF_TEMP", "SIGNOFF_VREF")
    root = os.getcwd()
    work = env["SIGNOFF_DIR"]
    corner = env["SIGNOFF_CORNER"]
    table_path = os.path.join(root, "model", "params", f"{env['SIGNOFF_PROCESS']}_table.svh")
    vdd, temp, vref = float(env["SIGNOFF_VDD"]), float(env["SIGNOFF_TEMP"]), float(env["SIGNOFF_VREF"])
    for path in ("build/spice/ctrl.spice", "top/boost.spice", "benches/macro.spice", "model/boost.sv",
                 "model/wake_tb.sv", table_path):
        if not os.path.isfile(os.path.join(root, path)):
            raise BenchError(f"missing {path}")

    p = block_parameters(Blocks(env, root), vdd, temp, vref)
    params = os.path.join(root, "model", "params", f"{corner}.svh")
    write_parameters(params, corner, p)

    # the process table, made outside CI, against this corner's own parameters
    with open(table_path) as handle:
        table = read_table(handle.read())
    table_pct, table_row = table_difference(p, table, temp, vdd)

    # the model's wake
    executable = os.path.join(work, "model_wake.vvp")
    compile_model(root, work, params, os.path.join(root, "model/wake_tb.sv"), executable)
    samples = read_samples(run_model(executable, [f"+vdd={vdd}", f"+temp={temp}", f"+release_us={RELEASE_US}",
                                                  f"+load={WAKE_LOAD}", f"+code={CENTRE_CODE}"], work))
    model_us, model_final = model_wake(samples)

    # the transistors' wake, at most as long as the row can still be met
    stop = round(transistor_stop_us(model_us), 3)
    raw = os.path.join(work, "model_macro.raw")
    deck = os.path.join(work, "model_macro.sp")
    with open(deck, "w") as handle:
        handle.write(MACRO.format(header=env["SIGNOFF_HEADER"], netlist=env["SIGNOFF_NETLIST"], root=root,
                                  release=RELEASE_US, stop=f"{stop:.3f}", raw=raw))
    run_ngspice(deck)
    transistor_us, transistor_final = transistor_wake(read_raw(raw), stop)

    print(f"model: parameters written to {os.path.relpath(params, root)}", file=sys.stderr)
    print(f"model: macro run to {stop:.2f} us, final VOUT {transistor_final:.4f} V on transistors, "
          f"{model_final:.4f} V in the model", file=sys.stderr)
    print(f"model: {table_row} differs most from {os.path.relpath(table_path, root)} at {temp:g} C and {vdd:g} V, "
          f"by {table_pct:.4f} %", file=sys.stderr)
    for name in ("pump_rout_ohm", "rout_low_ohm", "rout_high_ohm", "drive_a", "pass_ron_ohm", "gm_heavy_s",
                 "gm_exponent", "offset_v", "mid_gain", "zero_hz", "slew_v_per_s",
                 "bias_start_s", "softstart_tau_s", "string_ohm", "switch_drop_v", "tie_ohm", "divider_tau_s",
                 "cout_f", "ripple_share", "ripple_fixed_v", "pg_rise_v", "pg_fall_v", "hold_delay_s",
                 "hold_slew_v_per_s", "hold_tau_s", "hold_vreg_ratio"):
        print(f"{name} = {p[name]:.6g}")
    print(f"model_wake_us = {model_us:.4f}")
    print(f"transistor_wake_us = {transistor_us:.4f}")
    print(f"wake_err_pct = {wake_error_pct(model_us, transistor_us):.4f}")
    print(f"table_err_pct = {table_pct:.4f}")


if __name__ == "__main__":
    try:
        main()
    except BenchError as error:
        print(f"model: {error}", file=sys.stderr)
        sys.exit(1)
