pump core at a fixed pass gate drive with a 5 uA load

* the pass gate comes from a bench voltage through 100 kohm as a stand-in for the amplifier
* pass gate drive for VOUT near 2.50 V, found by runs for each corner (keyed on its supply)
.param vng = {vdd < 1.7 ? 0.612 : (vdd < 1.9 ? 1.0175 : 1.445)}
.param iload = 5u

vdd vdd 0 {vdd}
vngsrc ngsrc 0 {vng}
rng ngsrc ng 100k
vck cksrc 0 pwl(0 0 49n 0 50n {vdd} 99n {vdd} 100n 0) r=0
rck cksrc ck 1k
xckwire ck 0 sky130_fd_pr__cap_mim_m3_1 w=2 l=2

xpass vdd ng vreg 0 pass
xdrivers ck bp1 bp2 vregpump 0 drivers
xdoubler vregpump vpump bp1 bp2 vdd 0 doubler
vsensevreg vreg vregpump 0
vsense vpump vout 0
xdecap vout 0 decap

* load and divider
iload vout 0 {iload}
xdivider vout 0 0 sky130_fd_pr__res_xhigh_po w=0.35 l=367

.ic v(vout)=2.5 v(vreg)=1.27 v(xdoubler.n1)=1.27 v(xdoubler.n2)=2.54 v(bp1)=0 v(bp2)=1.27

.control
set num_threads=1
save v(vout) v(vreg) v(bp1) v(bp2) i(vdd) i(vsense) i(vsensevreg)
tran 0.05n 5u 0 0.1n

* steady state
meas tran vout_mean avg v(vout) from=3u to=5u
meas tran vreg_mean avg v(vreg) from=3u to=5u
meas tran vout_early avg v(vout) from=4u to=4.5u
meas tran vout_late avg v(vout) from=4.5u to=5u
meas tran ivreg avg i(vsensevreg) from=3u to=5u
meas tran ivdd avg i(vdd) from=3u to=5u
meas tran iout avg i(vsense) from=3u to=5u

* ripple is taken after removing the slow drift of the open-loop bench
let drift = (vout_late - vout_early)/0.5e-6
let flat = v(vout) - drift*time
meas tran vout_high max flat from=4u to=5u
meas tran vout_low min flat from=4u to=5u
let ripple = (vout_high - vout_low)*1e3
let iin = -ivdd*1e6

* pump overhead is the VREG draw beyond twice the output current
let ipump = (ivreg - 2*iout)*1e6

echo "vout_v = $&vout_mean"
echo "vreg_v = $&vreg_mean"
echo "vout_pp_mv = $&ripple"
echo "iin_ua = $&iin"
echo "ipump_ua = $&ipump"

* reversion charge is the current that flows from VOUT back into the doubler, integrated over 40 edges
let back = (abs(i(vsense)) - i(vsense))/2
meas tran qback integ back from=3u to=5u
let reversion = qback/40*1e12
echo "reversion_pc = $&reversion"

* plate crossing skew and edge time
let half = vreg_mean/2
let low = vreg_mean/10
let high = vreg_mean*0.9
meas tran t1rise when v(bp1)=$&half rise=40
meas tran t2fall when v(bp2)=$&half fall=40
meas tran t1fall when v(bp1)=$&half fall=40
meas tran t2rise when v(bp2)=$&half rise=40
meas tran rise1 trig v(bp1) val=$&low rise=40 targ v(bp1) val=$&high rise=40
meas tran fall1 trig v(bp1) val=$&high fall=40 targ v(bp1) val=$&low fall=40
let skew = max(abs(t1rise - t2fall), abs(t1fall - t2rise))*1e9
let edge = max(rise1, fall1)*1e9
echo "skew_ns = $&skew"
echo "edge_ns = $&edge"

* output resistance from the drop below 2 x VREG against the delivered current at 5 and 1 uA
let drop = 2*v(vreg) - v(vout)
meas tran drop5 avg drop from=3u to=5u
set drop5 = "$&drop5"
set iout5 = "$&iout"
alterparam iload=1u
reset
tran 0.05n 5u 0 0.1n
let drop = 2*v(vreg) - v(vout)
meas tran drop1 avg drop from=3u to=5u
meas tran iout1 avg i(vsense) from=3u to=5u
let rout = ($drop5 - drop1)/($iout5 - iout1)/1e3
echo "rout_kohm = $&rout"
.endc

.end
