withy-boost power-down current: PD held high, clock running, no load
.param v_start = {vdd} t_rise = 10n t_clock = 0.5u t_wake = 20u t_step = 21u t_sleep = 30u t_fall = 40u
.param t_supply = 35u dvdd = 0 iload = 0 iload_step = 0 trim0 = 0 trim1 = 0 trim2 = 0 trim3 = 1
.include top/boost.spice
.include build/spice/ctrl.spice
.include benches/macro.spice
.include benches/trim_pins.spice
xdut VDD VSS VOUT CLK VREF PD TRIM0 TRIM1 TRIM2 TRIM3 READY boost
.save v(vdd) v(pd) i(vsupply) i(vreference)

.control
set num_threads=1
tran 2n 12u 0 5n
write ipd.raw v(vdd) v(pd) i(vsupply) i(vreference)
.endc
.end
