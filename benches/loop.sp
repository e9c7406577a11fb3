withy-boost loop gain: tones injected in series at FB, at 1 uA and then 5 uA, code 8
.param t_wake = 1u t_sleep = 1 t_fall = 1 t_supply = 0.5 dvdd = 0 t_step = 20u trim0 = 0 trim1 = 0 trim2 = 0 trim3 = 1
.param iload = 1u iload_step = 5u
.include build/spice/boost_loop.spice
.include build/spice/ctrl.spice
.include benches/macro.spice
.include benches/trim_pins.spice
xdut VDD VSS VOUT CLK VREF PD TRIM0 TRIM1 TRIM2 TRIM3 READY FB FB_EA boost_loop

* harmonics of 100 kHz, 2 mV each; the post script takes the loop gain at each
vtone1 FB_EA tone1 sin(0 2m 100k)
vtone2 tone1 tone2 sin(0 2m 200k)
vtone3 tone2 tone3 sin(0 2m 300k)
vtone5 tone3 tone5 sin(0 2m 500k)
vtone8 tone5 tone8 sin(0 2m 800k)
vtone13 tone8 FB sin(0 2m 1.3meg)
.option method=gear
.save v(FB) v(FB_EA) v(VOUT)

.control
set num_threads=1
tran 2n 34u 0 5n
write loop.raw v(FB) v(FB_EA) v(VOUT)
.endc
.end
