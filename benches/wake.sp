withy-boost wake: from the PD state with the supply up (VOUT = VDD), code 8, 5 uA
.param t_wake = 1u t_sleep = 1 t_fall = 1 t_supply = 0.5 dvdd = 0 t_step = 1 trim0 = 0 trim1 = 0 trim2 = 0 trim3 = 1
.param iload = 5u iload_step = 5u
.include top/boost.spice
.include build/spice/ctrl.spice
.include benches/macro.spice
.include benches/trim_pins.spice
xdut VDD VSS VOUT CLK VREF PD TRIM0 TRIM1 TRIM2 TRIM3 READY boost
.option method=gear
.save v(VOUT) v(READY) v(VDD)

.control
set num_threads=1
tran 2n 17u 0 5n

* the band is 2% of the settled output, taken over the last 2 us
meas tran vout_final avg v(VOUT) from=15u to=17u
let after = time ge 1u
let outside = abs(v(VOUT) - vout_final) gt 0.02 * vout_final
let not_ready = v(READY) lt 0.5 * v(VDD)
let last_outside = vecmax(time * outside * after)
let last_not_ready = vecmax(time * not_ready * after)
let wake_end = max(last_outside, last_not_ready)
let wake_us = (wake_end - 1u) * 1e6
let vout_peak_v = vecmax(v(VOUT) * after)
echo "vout_final_v = $&vout_final"
echo "wake_us = $&wake_us"
echo "vout_peak_v = $&vout_peak_v"
.endc
.end
