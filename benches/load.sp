withy-boost load step: 1 to 5 uA with a 100 ns edge, after wake, code 8
.param t_wake = 1u t_sleep = 1 t_fall = 1 t_supply = 0.5 dvdd = 0 t_step = 12u trim0 = 0 trim1 = 0 trim2 = 0 trim3 = 1
.param iload = 1u iload_step = 5u
.include top/boost.spice
.include build/spice/ctrl.spice
.include benches/macro.spice
.include benches/trim_pins.spice
xdut VDD VSS VOUT CLK VREF PD TRIM0 TRIM1 TRIM2 TRIM3 READY boost
.option method=gear
.save v(VOUT)

.control
set num_threads=1
tran 2n 19u 0 5n
meas tran vout_before avg v(VOUT) from=11u to=12u
meas tran vout_final avg v(VOUT) from=18u to=19u
meas tran vout_min min v(VOUT) from=12u to=19u
meas tran t_min min_at v(VOUT) from=12u to=19u
meas tran vout_recovery max v(VOUT) from=$&t_min to=19u
let undershoot_mv = (vout_before - vout_min) * 1e3
let overshoot_mv = max(vout_recovery - vout_final, 0) * 1e3
let after = time ge 12u
let outside = abs(v(VOUT) - vout_final) gt 10m
let settle_us = (vecmax(time * outside * after) - 12u) * 1e6
echo "undershoot_mv = $&undershoot_mv"
echo "overshoot_mv = $&overshoot_mv"
echo "settle_us = $&settle_us"
.endc
.end
