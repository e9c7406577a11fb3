withy-boost regulate: code 8, 5 uA, from PD release to steady state
.param t_wake = 1u t_sleep = 1 t_fall = 1 t_supply = 0.5 dvdd = 0 t_step = 1 trim0 = 0 trim1 = 0 trim2 = 0 trim3 = 1
.param iload = 5u iload_step = 5u
.include top/boost.spice
.include build/spice/ctrl.spice
.include benches/macro.spice
.include benches/trim_pins.spice
xdut VDD VSS VOUT CLK VREF PD TRIM0 TRIM1 TRIM2 TRIM3 READY boost
.option method=gear
.save v(VOUT) v(READY)

.control
set num_threads=1
tran 2n 12u 0 5n
meas tran vout_v avg v(VOUT) from=10u to=12u
meas tran ready_v find v(READY) at=12u
let vout_err_pct = 100 * abs(vout_v / 2.5 - 1)
echo "vout_v = $&vout_v"
echo "vout_err_pct = $&vout_err_pct"
echo "ready_v = $&ready_v"
.endc
.end
