pdswitch run drop, power-down tie and supply collapse in power-down

* three copies, each with the divider at code 8 as its load and 40 pF on VOUT
.subckt feed_load top vdd_logic vss
xdivider top vss 0 0 0 0 0 0 0 0 sel8 0 0 0 0 0 0 0 fb tap96 tap92 divider
rsel8 vdd_logic sel8 10k
.ends

.subckt decoupling vout vss
xcap vout vss sky130_fd_pr__cap_mim_m3_1 W=30 L=30 MF=22 m=22
.ends

* run: VOUT held at 2.5 V by the bench behind 1 kohm
vdd_run vdd_run 0 {vdd}
vout_run drive_run 0 2.5
rout_run drive_run vout_run 1k
vpd_run pd_run 0 0
xrun vdd_run 0 vout_run pd_run top_run pdswitch
xrun_load top_run vdd_run 0 feed_load
xrun_cap vout_run 0 decoupling

* power-down from 2.5 V, with nothing else holding VOUT
vdd_off vdd_off 0 {vdd}
rpd_off vdd_off pd_off 10k
xoff vdd_off 0 vout_off pd_off top_off pdswitch
xoff_load top_off vdd_off 0 feed_load
xoff_cap vout_off 0 decoupling
.ic v(vout_off)=2.5

* power-down while the supply falls to 0 V in 10 us
vdd_fall vdd_fall 0 pwl(0 {vdd} 2u {vdd} 12u 0)
rpd_fall vdd_fall pd_fall 10k
xfall vdd_fall 0 vout_fall pd_fall top_fall pdswitch
xfall_load top_fall vdd_fall 0 feed_load
xfall_cap vout_fall 0 decoupling

.control
set num_threads=1
save vout_run top_run vout_off vdd_off#branch vout_fall vdd_fall pd_fall xfall.run top_fall
tran 10n 20u

let drop = v(vout_run) - v(top_run)
meas tran top_drop avg drop from=1u to=2u
let top_drop_mv = top_drop * 1e3
echo "top_drop_mv = $&top_drop_mv"

meas tran vout_pd_v avg v(vout_off) from=19u to=20u
meas tran ipd avg vdd_off#branch from=19u to=20u
let ipd_na = -ipd * 1e9
echo "ipd_na = $&ipd_na"

* the inverter's devices are the only 1.8 V ones
let stress_supply = abs(v(vdd_fall))
let stress_pd = max(abs(v(pd_fall) - v(xfall.run)), max(abs(v(pd_fall)), abs(v(vdd_fall) - v(pd_fall))))
let stress_run = max(abs(v(xfall.run)), abs(v(vdd_fall) - v(xfall.run)))
let stress = max(stress_supply, max(stress_pd, stress_run))
meas tran vmax_v max stress
meas tran vout_end_v find v(vout_fall) at=20u
.endc

.end
