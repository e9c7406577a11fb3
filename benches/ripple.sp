withy-boost ripple: steady state after wake, code 8, 5 uA
.param t_wake = 1u t_sleep = 1 t_fall = 1 t_supply = 0.5 dvdd = 0 t_step = 1 trim0 = 0 trim1 = 0 trim2 = 0 trim3 = 1
.param iload = 5u iload_step = 5u
.include top/boost.spice
.include build/spice/ctrl.spice
.include benches/macro.spice
.include benches/trim_pins.spice
xdut VDD VSS VOUT CLK VREF PD TRIM0 TRIM1 TRIM2 TRIM3 READY boost
.option method=gear
.save v(VOUT)

.control
set num_threads=1
tran 1n 14u 0 2n
meas tran vout_pp pp v(VOUT) from=12u to=14u
let vout_pp_mv = vout_pp * 1e3
echo "vout_pp_mv = $&vout_pp_mv"
.endc
.end
