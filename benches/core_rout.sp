pump core output resistance from a load step with VREG held by a bench source

* VREG is held at 1.27 V by a bench source through 10 ohm, and the pass gate is tied to VDD. Fed by the
* pass device in saturation, VREG carries a sawtooth from the pump's own draw that grows with the load,
* and its mean sits below the level that the flying capacitors charge to, so that the mean of
* 2 VREG - VOUT read 4.8 kohm at tt where a held VREG gives 7.6 kohm. The figure comes from VOUT alone,
* and 40 ohm of it is the source's 10 ohm seen through the doubler.
.param vreg = 1.27
.param iload1 = 5u
.param iload2 = 15u
.param tstep = 10u

* supply, clock, pass gate and VREG
vsup vsupsrc 0 {vdd}
rsup vsupsrc vdd 10
vck cksrc 0 pulse(0 {vdd} 0 1n 1n 49n 100n)
rck cksrc ck 1k
rng vdd ng 100k
vregsrc regsrc 0 {vreg}
rreg regsrc vreg 10

xcore ck ng vreg vout vdd 0 core

* decap and load
xdecap vout 0 sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=22
iload vout 0 pwl(0 {iload1} {tstep} {iload1} {tstep+10n} {iload2})

.ic v(vout)=2.50 v(vreg)=1.27 v(xcore.xdoubler.n1)=1.27 v(xcore.xdoubler.n2)=2.54 v(xcore.bp1)=0 v(xcore.bp2)=1.27

.control
set num_threads=1
save v(vout) v(vreg) @iload[current]
tran 0.1n 20u 0 0.2n
write core_rout.raw v(vout) v(vreg) @iload[current]
.endc

.end
