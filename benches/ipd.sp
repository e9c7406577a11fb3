withy-boost power-down current: PD held high, clock running, no load
.param t_wake = 1 t_sleep = 2 t_fall = 3 t_supply = 0.5 dvdd = 0 t_step = 2 trim0 = 0 trim1 = 0 trim2 = 0 trim3 = 1
.param iload = 0 iload_step = 0
.include top/boost.spice
.include build/spice/ctrl.spice
.include benches/macro.spice
.include benches/trim_pins.spice
xdut VDD VSS VOUT CLK VREF PD TRIM0 TRIM1 TRIM2 TRIM3 READY boost
.option method=gear
.save i(vsupply) i(vreference)

.control
set num_threads=1
tran 2n 12u 0 5n
* averaged over whole clock periods, after the floating nodes have settled
meas tran isupply avg i(vsupply) from=10u to=12u
meas tran ireference avg i(vreference) from=10u to=12u
let ivdd_na = -isupply * 1e9
let ivref_na = -ireference * 1e9
let ipd_na = ivdd_na + ivref_na
echo "ivdd_na = $&ivdd_na"
echo "ivref_na = $&ivref_na"
echo "ipd_na = $&ipd_na"
.endc
.end
