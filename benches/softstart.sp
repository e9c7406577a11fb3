softstart: REFSS follows FB while RUN is low, then charges to VREF; reference draw in power-down

Vsupply VDD 0 {vdd}
Vreference VREF_SOURCE 0 {vref}
Vsense VREF_SOURCE VREF 0

* FB as the divider's tap: 0 V in power-down, 0.864 V (0.48 VDD at 1.8 V) from 0.5 us through 0.67 Mohm
Vfb FB_DRIVE 0 PWL(0 0 0.5u 0 0.51u {0.48 * vdd} 10u {0.48 * vdd})
Xfb FB_DRIVE FB 0 sky130_fd_pr__res_xhigh_po W=0.69 L=230
Vrun RUN_DRIVE 0 PWL(0 0 4u 0 4.001u {vdd} 10u {vdd})
Rrun RUN_DRIVE RUN 10k

xdut VDD 0 VREF RUN FB REFSS softstart

* one gate of the ea input pair on REFSS and on FB
Xload PAIR_DRAIN REFSS PAIR_SOURCE 0 sky130_fd_pr__nfet_01v8_lvt W=12 L=2 nf=4
+ ad=0.87 as=1.74 pd=6.58 ps=9.16 nrd=0.024 nrs=0.024
Xload_fb PAIR_DRAIN FB PAIR_SOURCE 0 sky130_fd_pr__nfet_01v8_lvt W=12 L=2 nf=4
+ ad=0.87 as=1.74 pd=6.58 ps=9.16 nrd=0.024 nrs=0.024
Vdrain PAIR_DRAIN 0 1.2
Vsource PAIR_SOURCE 0 0.3

.control
set num_threads=1
save v(REFSS) v(FB) v(VREF) i(Vsense)
tran 2n 10u 0 5n

meas tran follow_v find v(REFSS) at=3.99u
meas tran fb_v find v(FB) at=3.99u
let follow_err = abs(follow_v - fb_v)
let follow_mv = follow_err * 1e3
meas tran vref_level find v(VREF) at=9.9u
let target = fb_v + 0.632 * (vref_level - fb_v)
meas tran trise when v(REFSS)=target rise=1
let tau = (trise - 4u) * 1e6
meas tran ipd avg i(Vsense) from=1u to=3.9u
let ivref = abs(ipd) * 1e9
meas tran vfinal find v(REFSS) at=9.9u
let settle_err = abs(vfinal - vref_level)
let final_mv = settle_err * 1e3

echo "follow_err_mv = $&follow_mv"
echo "tau_us = $&tau"
echo "refss_final_err_mv = $&final_mv"
echo "ivref_hold_na = $&ivref"
.endc
.end
