softstart: reference rc charge and reference draw with RUN toggled

Vsupply VDD 0 {vdd}
Vreference VREF_SOURCE 0 {vref}
Vsense VREF_SOURCE VREF 0

Vrun RUN_DRIVE 0 PWL(0 0 1u 0 1.001u {vdd} 6u {vdd} 6.001u 0 10u 0)
Rrun RUN_DRIVE RUN 10k

xdut VDD 0 VREF RUN REFSS softstart

* one gate of the ea input pair
Xload PAIR_DRAIN REFSS PAIR_SOURCE 0 sky130_fd_pr__nfet_01v8 W=4 L=4 nf=1
+ ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725
Vdrain PAIR_DRAIN 0 1.2
Vsource PAIR_SOURCE 0 0.4

.control
set num_threads=1
save v(REFSS) v(VREF) v(VDD) i(Vsense) v(xdut.run_b) v(xdut.discharge)
tran 2n 10u 0 5n

meas tran vref_level find v(VREF) at=0.5u
meas tran vdd_level find v(VDD) at=0.5u
let target = 0.632 * vref_level
meas tran trise when v(REFSS)=target rise=1
let tau = (trise - 1u) * 1e6
meas tran ilow avg i(Vsense) from=9u to=10u
let ivref = abs(ilow) * 1e9
let half_vdd = 0.5 * vdd_level
meas tran switch_open when v(xdut.run_b)=half_vdd rise=1
meas tran discharge_on when v(xdut.discharge)=half_vdd rise=1
let gap_ns = (discharge_on - switch_open) * 1e9
meas tran vlow_raw find v(REFSS) at=9.99u
let vlow = abs(vlow_raw)
meas tran vhigh find v(REFSS) at=5.9u

echo "tau_us = $&tau"
echo "refss_run_v = $&vhigh"
echo "refss_pd_v = $&vlow"
echo "ivref_pd_na = $&ivref"
echo "break_before_make_ns = $&gap_ns"
.endc
.end
