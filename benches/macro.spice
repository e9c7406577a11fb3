* macro bench fixture: the deck places the macro as xdut and sets the .params named below,
* with t_rise < t_wake < t_step < t_sleep < t_fall and t_supply < t_fall

* supply through its source impedance: from v_start to vdd by t_rise, stepped by dvdd at t_supply,
* ramped down to 0 V from t_fall
vsupply vdd_source 0 pwl(0 {v_start} {t_rise} {vdd} {t_supply} {vdd} {t_supply + 1u} {vdd + dvdd}
+ {t_fall} {vdd + dvdd} {t_fall + 2u} 0)
rsupply vdd_source VDD 1
vground VSS 0 0

* the reference is made on the same supply, so it ramps with it
vreference vref_source 0 pwl(0 {v_start * vref / vdd} {t_rise} {vref} {t_fall} {vref} {t_fall + 2u} 0)
rreference vref_source VREF 100

* 10 MHz clock with 1 ns edges, from t_clock
vclock clock_source 0 pulse(0 {vdd} {t_clock} 1n 1n 49n 100n)
rclock clock_source CLK 1k

* PD follows the supply while high: released at t_wake, raised at t_sleep
vpd pd_source 0 pwl(0 {v_start} {t_rise} {vdd} {t_wake} {vdd} {t_wake + 1n} 0 {t_sleep} 0
+ {t_sleep + 1n} {vdd + dvdd} {t_fall} {vdd + dvdd} {t_fall + 2u} 0)
rpd pd_source PD 10k

* the trim pins come from a second fixture (benches/trim_pins.spice) or from the deck
rtrim0 trim0_source TRIM0 10k
rtrim1 trim1_source TRIM1 10k
rtrim2 trim2_source TRIM2 10k
rtrim3 trim3_source TRIM3 10k

* READY drives one logic gate
xready READY VSS VSS VDD VDD ready_buffered sky130_fd_sc_hd__inv_1

* load from PD release: iload until t_step, then iload_step, off again at t_sleep; 100 ns edges
iload VOUT VSS pwl(0 0 {t_wake} 0 {t_wake + 100n} {iload} {t_step} {iload} {t_step + 100n} {iload_step}
+ {t_sleep} {iload_step} {t_sleep + 100n} 0)
