bias start-up from power-down release and from a supply ramp, outputs into diode loads like the ea and comparator inputs

* case a: supply steady, PD released at 2 us
Vsupply_a VDD_A 0 {vdd}
Vpd_a PD_DRIVE_A 0 PWL(0 {vdd} 2u {vdd} 2.001u 0 20u 0)
Rpd_a PD_DRIVE_A PD_A 10k
xa VDD_A 0 PD_A EA_A CMP_A OK_A bias
Vsense_a EA_A EA_LOAD_A 0
Xea_a EA_LOAD_A EA_LOAD_A EA_R_A 0 sky130_fd_pr__nfet_01v8 W=16 L=16 nf=1
+ ad=4.64 as=4.64 pd=32.58 ps=32.58 nrd=0.018 nrs=0.018
Xea_ra 0 EA_R_A 0 sky130_fd_pr__res_high_po W=1 L=900
Vsense_ca CMP_A CMP_LOAD_A 0
Xcmp_a CMP_LOAD_A CMP_LOAD_A 0 0 sky130_fd_pr__nfet_01v8 W=4 L=16 nf=1
+ ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725
Xok_a OK_A 0 sky130_fd_pr__cap_mim_m3_1 W=4 L=4 MF=1

* case b: PD held low, supply ramps from 0 to vdd in 10 us
Vsupply_b VDD_B 0 PWL(0 0 10u {vdd} 20u {vdd})
Vpd_b PD_B 0 0
xb VDD_B 0 PD_B EA_B CMP_B OK_B bias
Vsense_b EA_B EA_LOAD_B 0
Xea_b EA_LOAD_B EA_LOAD_B EA_R_B 0 sky130_fd_pr__nfet_01v8 W=16 L=16 nf=1
+ ad=4.64 as=4.64 pd=32.58 ps=32.58 nrd=0.018 nrs=0.018
Xea_rb 0 EA_R_B 0 sky130_fd_pr__res_high_po W=1 L=900
Vsense_cb CMP_B CMP_LOAD_B 0
Xcmp_b CMP_LOAD_B CMP_LOAD_B 0 0 sky130_fd_pr__nfet_01v8 W=4 L=16 nf=1
+ ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725
Xok_b OK_B 0 sky130_fd_pr__cap_mim_m3_1 W=4 L=4 MF=1

.control
set num_threads=1
save i(Vsense_a) i(Vsense_ca) i(Vsupply_a) v(OK_A) i(Vsense_b) v(OK_B) v(VDD_B)
tran 2n 20u 0 10n

meas tran ea_final_a avg i(Vsense_a) from=18u to=20u
meas tran ea_final_b avg i(Vsense_b) from=18u to=20u
meas tran cmp_final avg i(Vsense_ca) from=18u to=20u
meas tran supply_final avg i(Vsupply_a) from=18u to=20u
meas tran supply_pd avg i(Vsupply_a) from=1u to=2u
let band_a = abs(i(Vsense_a) - ea_final_a) - 0.1 * ea_final_a
let band_b = abs(i(Vsense_b) - ea_final_b) - 0.1 * ea_final_b
meas tran settle_a when band_a=0 cross=last
meas tran settle_b when band_b=0 cross=last
meas tran peak_a max i(Vsense_a) from=2u to=20u
meas tran peak_b max i(Vsense_b) from=9u to=20u
meas tran vdd_final find v(VDD_B) at=19u
let ok_level_a = 0.5 * vdd_final
meas tran ok_a when v(OK_A)=ok_level_a rise=1
meas tran ok_b when v(OK_B)=ok_level_a rise=1

* the ramp case is timed from the supply crossing 90 percent of its final value (9 us), signed,
* so that a bias that settles before that point reads negative
let start_a = (settle_a - 2u) * 1e6
let start_b = (settle_b - 9u) * 1e6
let bias_us = (start_a + start_b + abs(start_a - start_b)) / 2
let ok_us_a = (ok_a - 2u) * 1e6
let ok_us_b = (ok_b - 9u) * 1e6
let bias_ok_us = (ok_us_a + ok_us_b + abs(ok_us_a - ok_us_b)) / 2
let ibn_ea_ua = ea_final_a * 1e6
let ibn_cmp_ua = cmp_final * 1e6
let bias_supply_ua = -supply_final * 1e6
let ratio_a = peak_a / ea_final_a
let ratio_b = peak_b / ea_final_b
let pd_na = abs(supply_pd) * 1e9
let overshoot_pct = ((ratio_a + ratio_b + abs(ratio_a - ratio_b)) / 2 - 1) * 100
echo "bias_us = $&bias_us"
echo "bias_a_us = $&start_a"
echo "bias_b_us = $&start_b"
echo "bias_ok_us = $&bias_ok_us"
echo "ibn_ea_ua = $&ibn_ea_ua"
echo "ibn_cmp_ua = $&ibn_cmp_ua"
echo "bias_supply_ua = $&bias_supply_ua"
echo "overshoot_pct = $&overshoot_pct"
echo "bias_pd_na = $&pd_na"
.endc
.end
