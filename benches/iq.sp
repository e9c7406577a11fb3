withy-boost input current: steady state after wake, code 8, 5 uA
.param t_wake = 1u t_sleep = 1 t_fall = 1 t_supply = 0.5 dvdd = 0 t_step = 1 trim0 = 0 trim1 = 0 trim2 = 0 trim3 = 1
.param iload = 5u iload_step = 5u
.include top/boost.spice
.include build/spice/ctrl.spice
.include benches/macro.spice
.include benches/trim_pins.spice
xdut VDD VSS VOUT CLK VREF PD TRIM0 TRIM1 TRIM2 TRIM3 READY boost
.option method=gear
.save i(vsupply) i(vreference) v(VOUT)

.control
set num_threads=1
tran 2n 14u 0 5n
meas tran isupply avg i(vsupply) from=12u to=14u
meas tran ireference avg i(vreference) from=12u to=14u
meas tran vout_v avg v(VOUT) from=12u to=14u
let iin_ua = -isupply * 1e6
let iref_ua = -ireference * 1e6
echo "iin_ua = $&iin_ua"
echo "iref_ua = $&iref_ua"
echo "vout_v = $&vout_v"
.endc
.end
