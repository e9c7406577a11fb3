power-good thresholds on a slow VOUT ramp, IBN fed by the bench in place of the bias cell

* 0.1 V/us away from the thresholds and 0.75 mV/us within 1.2% of 2.50 V of each,
* where the comparator's delay moves the threshold by less than 0.05%
.param fast=0.1 slow=0.00075
.param t1={1u + 0.37u / fast}
.param t2={t1 + 0.06u / slow}
.param t3={t2 + 0.17u / fast}
.param t4={t3 + 1u}
.param t5={t4 + 0.275u / fast}
.param t6={t5 + 0.06u / slow}
.param t7={t6 + 0.265u / fast}

vdd vdd 0 {vdd}
vref vref 0 {vref}

* stand-in for the bias cell
ibn vdd ibn 0.25u

vout drive 0 pwl(0 2.0 1u 2.0 {t1} 2.37 {t2} 2.43 {t3} 2.6 {t4} 2.6 {t5} 2.325 {t6} 2.265 {t7} 2.0)
rout drive vout 1k

vpd pd_drive 0 0
rpd pd_drive pd 10k
rhold pd_drive hold 10k
rtrim3 vdd trim3 10k
xswitch vdd 0 vout pd hold top pdswitch
xdivider top 0 vdd 0 0 0 trim3 fb tap96 tap92 divider
xcomp vdd 0 vref tap96 tap92 ibn pd out pgcomp

* amplifier gate on FB, logic gate on OUT
xfb_load 0 fb 0 0 sky130_fd_pr__nfet_01v8 W=2 L=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145
+ sa=0 sb=0 sd=0 mult=1 m=1
xout_load 0 out 0 0 sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29
+ sa=0 sb=0 sd=0 mult=1 m=1

.control
set num_threads=1
save vout out vdd
tran 50n 176u

let half = v(vdd)[0] / 2
* the output can toggle a few times within 30 ns as it crosses, so the falling
* threshold is taken as the first falling edge after VOUT has reached its top
meas tran vout_rise find v(vout) when v(out)=$&half rise=1
meas tran top_reached when v(vout)=2.59 rise=1
meas tran vout_fall find v(vout) when v(out)=$&half fall=1 td=$&top_reached
let rise_pct = 100 * vout_rise / 2.5
let fall_pct = 100 * vout_fall / 2.5
echo "rise_pct = $&rise_pct"
echo "fall_pct = $&fall_pct"
.endc

.end
