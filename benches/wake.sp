withy-boost wake: from the PD state with the supply up (VOUT = VDD), code 8, 5 uA
.param v_start = {vdd} t_rise = 10n t_clock = 0.5u t_wake = 1u t_step = 20u t_sleep = 30u t_fall = 40u
.param t_supply = 35u dvdd = 0 iload = 5u iload_step = 5u trim0 = 0 trim1 = 0 trim2 = 0 trim3 = 1
.include top/boost.spice
.include build/spice/ctrl.spice
.include benches/macro.spice
.include benches/trim_pins.spice
xdut VDD VSS VOUT CLK VREF PD TRIM0 TRIM1 TRIM2 TRIM3 READY boost
.save v(vdd) v(pd) v(vout) v(ready) v(xdut.run) v(xdut.vreg) v(xdut.top) v(xdut.fb) v(xdut.refss)

.control
set num_threads=1
tran 2n 13.5u 0 5n
write wake.raw v(vdd) v(pd) v(vout) v(ready) v(xdut.run) v(xdut.vreg) v(xdut.top) v(xdut.fb) v(xdut.refss)
.endc
.end
