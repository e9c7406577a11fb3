pdswitch wake hold, run, power-down entry and supply collapse in power-down

* each copy carries the divider at code 8 and 40 pF on VOUT
.subckt feed_load top vdd vss
xdivider top vss vdd 0 0 0 trim3 fb tap96 tap92 divider
rtrim3 vdd trim3 10k
xfb_load vss fb vss vss sky130_fd_pr__nfet_01v8 W=2 L=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145
+ sa=0 sb=0 sd=0 mult=1 m=1
.ends

.subckt decoupling vout vss
xcap vout vss sky130_fd_pr__cap_mim_m3_1 W=30 L=30 MF=22 m=22
.ends

* wake and run: PD falls at 2 us with HOLD high, the driver pushes 0.1 V past VDD
* from 3 to 5.5 us to load the tie, HOLD falls at 6 us, and VOUT rises to 2.6 V
vdd_run vdd_run 0 {vdd}
vpd_run pd_drive 0 pwl(0 {vdd} 2u {vdd} 2.001u 0)
rpd_run pd_drive pd_run 2k
vhold_run hold_drive 0 pwl(0 {vdd} 6u {vdd} 6.001u 0)
rhold_run hold_drive hold_run 2k
vout_run drive_run 0 pwl(0 {vdd} 3u {vdd} 3.01u {vdd + 0.1} 5.5u {vdd + 0.1} 5.51u {vdd} 7u {vdd} 9u 2.6)
rout_run drive_run vout_run 10k
xrun vdd_run 0 vout_run pd_run hold_run top_run pdswitch
xrun_load top_run vdd_run 0 feed_load
xrun_cap vout_run 0 decoupling

* power-down entry from 2.5 V at 1 us with nothing else holding VOUT, then the
* supply falls to 0 V from 6 to 16 us with PD and HOLD following it
vdd_fall vdd_fall 0 pwl(0 {vdd} 6u {vdd} 16u 0)
vpd_fall pd_drive_fall 0 pwl(0 0 1u 0 1.001u {vdd} 6u {vdd} 16u 0)
rpd_fall pd_drive_fall pd_fall 2k
rhold_fall pd_drive_fall hold_fall 2k
xfall vdd_fall 0 vout_fall pd_fall hold_fall top_fall pdswitch
xfall_load top_fall vdd_fall 0 feed_load
xfall_cap vout_fall 0 decoupling
.ic v(vout_fall)=2.5 v(top_fall)=2.5

.control
set num_threads=1
save vout_run top_run vdd_run vdd_run#branch vout_run#branch pd_run hold_run xrun.pd_b xrun.hold_b
+ vout_fall vdd_fall pd_fall hold_fall xfall.pd_b xfall.hold_b top_fall
+ @m.xrun.xm14.msky130_fd_pr__pfet_g5v0d10v5[id] @m.xrun.xm13.msky130_fd_pr__pfet_g5v0d10v5[id]
tran 10n 18u

let tie_current = @m.xrun.xm14.msky130_fd_pr__pfet_g5v0d10v5[id]
let feed_current = @m.xrun.xm13.msky130_fd_pr__pfet_g5v0d10v5[id]

* tie on, 0.1 V pushed across it
meas tran tie_drop avg v(vout_run) from=4.5u to=5.5u
meas tran vdd_level avg v(vdd_run) from=4.5u to=5.5u
meas tran tie_on avg tie_current from=4.5u to=5.5u
let tie_on_kohm = abs((tie_drop - vdd_level) / tie_on) / 1e3
echo "tie_on_kohm = $&tie_on_kohm"

* run with VOUT at 2.6 V
meas tran tie_off avg tie_current from=12u to=18u
let tie_leak_na = abs(tie_off) * 1e9
echo "tie_leak_na = $&tie_leak_na"
let feed_drop = v(vout_run) - v(top_run)
meas tran feed_v avg feed_drop from=12u to=18u
meas tran feed_i avg feed_current from=12u to=18u
let feed_kohm = abs(feed_v / feed_i) / 1e3
echo "feed_kohm = $&feed_kohm"
meas tran vdd_i avg vdd_run#branch from=12u to=18u
meas tran vout_i avg vout_run#branch from=12u to=18u
let static_vdd_na = -vdd_i * 1e9
let static_vout_na = (-vout_i - abs(feed_i)) * 1e9
echo "static_vdd_na = $&static_vdd_na"
echo "static_vout_na = $&static_vout_na"
meas tran vout_run_v avg v(vout_run) from=12u to=18u

* power-down entry and collapse
meas tran vout_pd_v find v(vout_fall) at=5u
let over = v(vout_fall) - v(vdd_fall)
meas tran vout_above_vdd_v max over from=5u to=18u
meas tran top_pd_v find v(top_fall) at=5u

* the inverters are the only 1.8 V devices
let run_a = max(abs(v(vdd_run) - v(pd_run)), abs(v(vdd_run) - v(xrun.pd_b)))
let run_b = max(abs(v(pd_run) - v(xrun.pd_b)), max(abs(v(vdd_run)), max(abs(v(pd_run)), abs(v(xrun.pd_b)))))
let run_c = max(abs(v(vdd_run) - v(hold_run)), max(abs(v(vdd_run) - v(xrun.hold_b)), abs(v(hold_run) - v(xrun.hold_b))))
let run_d = max(abs(v(hold_run)), abs(v(xrun.hold_b)))
let fall_a = max(abs(v(vdd_fall) - v(pd_fall)), abs(v(vdd_fall) - v(xfall.pd_b)))
let fall_b = max(abs(v(pd_fall) - v(xfall.pd_b)), max(abs(v(vdd_fall)), max(abs(v(pd_fall)), abs(v(xfall.pd_b)))))
let fall_c = max(abs(v(vdd_fall) - v(hold_fall)), max(abs(v(vdd_fall) - v(xfall.hold_b)), abs(v(hold_fall) - v(xfall.hold_b))))
let fall_d = max(abs(v(hold_fall)), abs(v(xfall.hold_b)))
let stress = max(max(max(run_a, run_b), max(run_c, run_d)), max(max(fall_a, fall_b), max(fall_c, fall_d)))
meas tran vmax_v max stress
.endc

.end
