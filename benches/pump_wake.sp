pump wake from power-down with VOUT at the supply and VREG discharged

* the pass gate comes from a bench voltage through 100 kohm as a stand-in for the amplifier
* and ramps from VDD to the run value over 1 us while the clock runs
.param vng = {vdd < 1.7 ? 0.612 : (vdd < 1.9 ? 1.0175 : 1.445)}

vdd vdd 0 {vdd}
vngsrc ngsrc 0 pwl(0 {vdd} 0.2u {vdd} 1.2u {vng})
rng ngsrc ng 100k
vck cksrc 0 pwl(0 0 49n 0 50n {vdd} 99n {vdd} 100n 0) r=0
rck cksrc ck 1k
xckwire ck 0 sky130_fd_pr__cap_mim_m3_1 w=2 l=2

xpass vdd ng vreg 0 pass
xdrivers ck bp1 bp2 vreg 0 drivers
xdoubler vreg vout bp1 bp2 vdd 0 doubler
xdecap vout 0 decap

* load and divider
iload vout 0 5u
xdivider vout 0 0 sky130_fd_pr__res_xhigh_po w=0.35 l=367

* the switch latch starts resolved (N1 on VREG, N2 on VOUT) as it is in power-down
.ic v(vout)={vdd} v(vreg)=0 v(xdoubler.n1)=0 v(xdoubler.n2)={vdd}

.control
set num_threads=1
save v(vout) v(vreg) v(ck) v(bp1) v(bp2) v(xdoubler.n1) v(xdoubler.n2)
+ v(xdrivers.a1) v(xdrivers.a2) v(xdrivers.a3) v(xdrivers.b2) v(xdrivers.b3)
tran 0.05n 12u 0 0.1n

meas tran vout_peak max v(vout)
meas tran vout_end avg v(vout) from=11.5u to=12u
echo "vout_peak_v = $&vout_peak"
echo "vout_end_v = $&vout_end"

* switches MN1, MN2, MP1 and MP2 (VREG, VOUT, N1, N2)
let n1 = v(xdoubler.n1)
let n2 = v(xdoubler.n2)
let mn_dg_diff = abs(n1 - n2)
meas tran mn_dg max mn_dg_diff
let mn1_ds_diff = abs(n1 - v(vreg))
meas tran mn1_ds max mn1_ds_diff
let mn2_ds_diff = abs(n2 - v(vreg))
meas tran mn2_ds max mn2_ds_diff
let mp1_sd_diff = abs(v(vout) - n1)
meas tran mp1_sd max mp1_sd_diff
let mp2_sd_diff = abs(v(vout) - n2)
meas tran mp2_sd max mp2_sd_diff

* driver supply and every driver node to both rails
let a1 = v(xdrivers.a1)
let a2 = v(xdrivers.a2)
let a3 = v(xdrivers.a3)
let b2 = v(xdrivers.b2)
let b3 = v(xdrivers.b3)
let rail_diff = abs(v(vreg))
meas tran rail max rail_diff
let ck_vss_diff = abs(v(ck))
meas tran ck_vss max ck_vss_diff
let ck_vreg_diff = abs(v(ck) - v(vreg))
meas tran ck_vreg max ck_vreg_diff
let a1_vss_diff = abs(a1)
meas tran a1_vss max a1_vss_diff
let a1_vreg_diff = abs(a1 - v(vreg))
meas tran a1_vreg max a1_vreg_diff
let a2_vss_diff = abs(a2)
meas tran a2_vss max a2_vss_diff
let a2_vreg_diff = abs(a2 - v(vreg))
meas tran a2_vreg max a2_vreg_diff
let a3_vss_diff = abs(a3)
meas tran a3_vss max a3_vss_diff
let a3_vreg_diff = abs(a3 - v(vreg))
meas tran a3_vreg max a3_vreg_diff
let b2_vss_diff = abs(b2)
meas tran b2_vss max b2_vss_diff
let b2_vreg_diff = abs(b2 - v(vreg))
meas tran b2_vreg max b2_vreg_diff
let b3_vss_diff = abs(b3)
meas tran b3_vss max b3_vss_diff
let b3_vreg_diff = abs(b3 - v(vreg))
meas tran b3_vreg max b3_vreg_diff
let bp1_vss_diff = abs(v(bp1))
meas tran bp1_vss max bp1_vss_diff
let bp1_vreg_diff = abs(v(bp1) - v(vreg))
meas tran bp1_vreg max bp1_vreg_diff
let bp2_vss_diff = abs(v(bp2))
meas tran bp2_vss max bp2_vss_diff
let bp2_vreg_diff = abs(v(bp2) - v(vreg))
meas tran bp2_vreg max bp2_vreg_diff

* gate to drain of each stage (MP0 to MP6, MNT, MPT and the keepers)
let stage0_diff = abs(v(ck) - a1)
meas tran stage0 max stage0_diff
let stage1_diff = abs(a1 - a2)
meas tran stage1 max stage1_diff
let stage2_diff = abs(a2 - a3)
meas tran stage2 max stage2_diff
let stage3_diff = abs(a3 - v(bp1))
meas tran stage3 max stage3_diff
let gate_b2_diff = abs(a1 - b2)
meas tran gate_b2 max gate_b2_diff
let stage5_diff = abs(b2 - b3)
meas tran stage5 max stage5_diff
let stage6_diff = abs(b3 - v(bp2))
meas tran stage6 max stage6_diff
let keeper1_diff = abs(a2 - b2)
meas tran keeper1 max keeper1_diff
let keeper3_diff = abs(a3 - b3)
meas tran keeper3 max keeper3_diff

* largest of all, as max(x, y) = (x + y + abs(x - y))/2
let vmax = mn_dg
let vmax = (vmax + mn1_ds + abs(vmax - mn1_ds))/2
let vmax = (vmax + mn2_ds + abs(vmax - mn2_ds))/2
let vmax = (vmax + mp1_sd + abs(vmax - mp1_sd))/2
let vmax = (vmax + mp2_sd + abs(vmax - mp2_sd))/2
let vmax = (vmax + rail + abs(vmax - rail))/2
let vmax = (vmax + ck_vss + abs(vmax - ck_vss))/2
let vmax = (vmax + ck_vreg + abs(vmax - ck_vreg))/2
let vmax = (vmax + a1_vss + abs(vmax - a1_vss))/2
let vmax = (vmax + a1_vreg + abs(vmax - a1_vreg))/2
let vmax = (vmax + a2_vss + abs(vmax - a2_vss))/2
let vmax = (vmax + a2_vreg + abs(vmax - a2_vreg))/2
let vmax = (vmax + a3_vss + abs(vmax - a3_vss))/2
let vmax = (vmax + a3_vreg + abs(vmax - a3_vreg))/2
let vmax = (vmax + b2_vss + abs(vmax - b2_vss))/2
let vmax = (vmax + b2_vreg + abs(vmax - b2_vreg))/2
let vmax = (vmax + b3_vss + abs(vmax - b3_vss))/2
let vmax = (vmax + b3_vreg + abs(vmax - b3_vreg))/2
let vmax = (vmax + bp1_vss + abs(vmax - bp1_vss))/2
let vmax = (vmax + bp1_vreg + abs(vmax - bp1_vreg))/2
let vmax = (vmax + bp2_vss + abs(vmax - bp2_vss))/2
let vmax = (vmax + bp2_vreg + abs(vmax - bp2_vreg))/2
let vmax = (vmax + stage0 + abs(vmax - stage0))/2
let vmax = (vmax + stage1 + abs(vmax - stage1))/2
let vmax = (vmax + stage2 + abs(vmax - stage2))/2
let vmax = (vmax + stage3 + abs(vmax - stage3))/2
let vmax = (vmax + gate_b2 + abs(vmax - gate_b2))/2
let vmax = (vmax + stage5 + abs(vmax - stage5))/2
let vmax = (vmax + stage6 + abs(vmax - stage6))/2
let vmax = (vmax + keeper1 + abs(vmax - keeper1))/2
let vmax = (vmax + keeper3 + abs(vmax - keeper3))/2
echo "vmax_v = $&vmax"
.endc

.end
