withy-boost loop gain: tones injected in series at FB, at 1 uA and then 5 uA after the wake, code 8
.param v_start = {vdd} t_rise = 10n t_clock = 0.5u t_wake = 1u t_step = 21u t_sleep = 40u t_fall = 50u
.param t_supply = 45u dvdd = 0 iload = 1u iload_step = 5u trim0 = 0 trim1 = 0 trim2 = 0 trim3 = 1
.include build/spice/boost_loop.spice
.include build/spice/ctrl.spice
.include benches/macro.spice
.include benches/trim_pins.spice
xdut VDD VSS VOUT CLK VREF PD TRIM0 TRIM1 TRIM2 TRIM3 READY FB FB_EA boost_loop

* harmonics of 200 kHz, 1 mV each; the post script takes the loop gain at each
vtone1 FB_EA tone1 sin(0 1m 200k)
vtone2 tone1 tone2 sin(0 1m 400k)
vtone3 tone2 tone3 sin(0 1m 600k)
vtone5 tone3 tone5 sin(0 1m 1meg)
vtone8 tone5 tone8 sin(0 1m 1.6meg)
vtone13 tone8 FB sin(0 1m 2.6meg)
.save v(vdd) v(pd) v(vout) v(ready) v(xdut.run) v(xdut.bias_ok) v(clk) v(fb) v(fb_ea)

.control
set num_threads=1
* an output past 2.75 V has run away, and the post script reads no margin from it
stop when v(vout) > 2.75
tran 2n 32u 0 5n
write loop.raw v(vdd) v(pd) v(vout) v(ready) v(xdut.run) v(xdut.bias_ok) v(clk) v(fb) v(fb_ea)
.endc
.end
