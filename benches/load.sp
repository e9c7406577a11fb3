withy-boost load step: 1 to 5 uA with a 100 ns edge at 10 us, code 8
.param v_start = {vdd} t_rise = 10n t_clock = 0.5u t_wake = 1u t_step = 10u t_sleep = 30u t_fall = 40u
.param t_supply = 35u dvdd = 0 iload = 1u iload_step = 5u trim0 = 0 trim1 = 0 trim2 = 0 trim3 = 1
.include top/boost.spice
.include build/spice/ctrl.spice
.include benches/macro.spice
.include benches/trim_pins.spice
xdut VDD VSS VOUT CLK VREF PD TRIM0 TRIM1 TRIM2 TRIM3 READY boost
.save v(vdd) v(pd) v(vout) v(ready) v(xdut.run) v(xdut.bias_ok) v(clk)

.control
set num_threads=1
tran 2n 16u 0 5n
write load.raw v(vdd) v(pd) v(vout) v(ready) v(xdut.run) v(xdut.bias_ok) v(clk)
.endc
.end
