pump core output resistance from a load step at a fixed pass gate drive

* the pass gate comes from a bench voltage through 100 kohm as a stand-in for the amplifier. It is
* stepped with the load to hold VREG near 1.27 V at both levels, because the switches' resistance
* follows VREG. The values were found by runs of the extracted core at each corner (keyed on its supply).
.param ng1 = {vdd < 1.7 ? 0.605 : (vdd < 1.9 ? 1.0125 : 1.444)}
.param ng2 = {vdd < 1.7 ? 0.542 : (vdd < 1.9 ? 0.935 : 1.353)}
.param iload1 = 5u
.param iload2 = 15u
.param tstep = 20u

* supply, clock and pass gate
vsup vsupsrc 0 {vdd}
rsup vsupsrc vdd 10
vck cksrc 0 pulse(0 {vdd} 0 1n 1n 49n 100n)
rck cksrc ck 1k
vngsrc ngsrc 0 pwl(0 {ng1} {tstep} {ng1} {tstep+10n} {ng2})
rng ngsrc ng 100k

xcore ck ng vreg vout vdd 0 core

* decap and load
xdecap vout 0 sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=22
iload vout 0 pwl(0 {iload1} {tstep} {iload1} {tstep+10n} {iload2})

.ic v(vout)=2.53 v(vreg)=1.28 v(xcore.xdoubler.n1)=1.28 v(xcore.xdoubler.n2)=2.56 v(xcore.bp1)=0 v(xcore.bp2)=1.28

.control
set num_threads=1
save v(vout) v(vreg)
tran 0.1n 40u 0 0.2n

* each level is read over its last 4 us, and its drift is the change between the window's halves.
* VREG settles slowly behind the pass device in saturation, so each level lasts 20 us.
let drop = 2*v(vreg) - v(vout)
meas tran drop1a avg drop from=16u to=18u
meas tran drop1b avg drop from=18u to=20u
meas tran drop2a avg drop from=36u to=38u
meas tran drop2b avg drop from=38u to=40u
meas tran vreg1 avg v(vreg) from=16u to=20u
meas tran vreg2 avg v(vreg) from=36u to=40u
meas tran vout1 avg v(vout) from=16u to=20u
meas tran vout2 avg v(vout) from=36u to=40u
let rout = ((drop2a + drop2b) - (drop1a + drop1b))/2/(15e-6 - 5e-6)/1e3
let drift = max(abs(drop1b - drop1a), abs(drop2b - drop2a))*1e3
echo "rout_kohm = $&rout"
echo "drift_mv = $&drift"
.endc

.end
