regulation loop wake without the logic: bias, ea, softstart, pass, drivers, doubler and decap, a two-resistor divider

* the control block repeats t_pd, t_run and the window
.param t_pd = 1u t_run = 3.5u iload = 5u

Vsupply VDD 0 {vdd}
Vreference VREF 0 {vref}

* control pins through 10 kohm with 1 ns edges; HOLD is not RUN
Vpd PD_DRIVE 0 PWL(0 {vdd} {t_pd} {vdd} {t_pd + 1n} 0)
Rpd PD_DRIVE PD 10k
Vrun RUN_DRIVE 0 PWL(0 0 {t_run} 0 {t_run + 1n} {vdd})
Rrun RUN_DRIVE RUN 10k
Vhold HOLD_DRIVE 0 PWL(0 {vdd} {t_run} {vdd} {t_run + 1n} 0)
Rhold HOLD_DRIVE HOLD 10k
Vclock CLOCK_DRIVE 0 PULSE(0 {vdd} {t_run} 1n 1n 49n 100n)
Rclock CLOCK_DRIVE CK_RUN 1k

* loop
xbias VDD 0 PD IBN_EA IBN_CMP BIAS_OK bias
xcomparator_load IBN_CMP IBN_CMP 0 0 sky130_fd_pr__nfet_01v8 W=2 L=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145
xsoftstart VDD 0 VREF RUN FB REFSS softstart
xea VDD 0 FB REFSS VREG NG IBN_EA PD HOLD ea
xpass VDD NG VREG 0 pass
xdrivers CK_RUN BP1 BP2 VREG 0 drivers
xdoubler VREG VOUT BP1 BP2 VDD_DNW 0 doubler
rw_dnw VDD VDD_DNW 100
xdecap VOUT 0 decap

* divider connected at PD release, 1.3 and 1.2 Mohm, and the VOUT tie to VDD until RUN
Vtop TOP_GATE_DRIVE 0 PWL(0 2.7 {t_pd} 2.7 {t_pd + 1n} 0)
Rtop TOP_GATE_DRIVE TOP_GATE 10k
xtop_switch TOP TOP_GATE VOUT VOUT sky130_fd_pr__pfet_g5v0d10v5 W=8 L=0.5 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0.036 nrs=0.036
xdivider_top TOP FB 0 sky130_fd_pr__res_xhigh_po W=0.69 L=410
xdivider_bottom FB 0 0 sky130_fd_pr__res_xhigh_po W=0.69 L=378
Vtie TIE_GATE_DRIVE 0 PWL(0 0 {t_run} 0 {t_run + 1n} 2.7)
Rtie TIE_GATE_DRIVE TIE_GATE 10k
xtie VOUT TIE_GATE VDD VOUT sky130_fd_pr__pfet_g5v0d10v5 W=2 L=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145

* load with 100 ns edges
Iload VOUT 0 PWL(0 0 0.2u 0 0.3u {iload})

* wire loads as in the top level
cw_vreg VREG 0 40f
cw_bp1 BP1 0 30f
cw_bp2 BP2 0 30f
cw_vout VOUT 0 60f
cw_ng NG 0 15f
cw_fb FB 0 10f
cw_top TOP 0 15f
cw_refss REFSS 0 10f

.control
set num_threads=1
save v(VDD) v(VOUT) v(VREG) v(NG) v(REFSS) v(FB)
tran 2n 10u 0 5n

meas tran vout_final avg v(VOUT) from=8u to=10u
meas tran first_half avg v(VOUT) from=8u to=9u
meas tran second_half avg v(VOUT) from=9u to=10u
meas tran vout_peak max v(VOUT) from=1u to=10u
meas tran vreg_min min v(VREG) from=1u to=10u
meas tran vreg_at_run find v(VREG) at=3.5u
meas tran ng_at_run find v(NG) at=3.5u
meas tran refss_at_run find v(REFSS) at=3.5u
meas tran fb_at_run find v(FB) at=3.5u
let band = abs(v(VOUT) - vout_final) - 0.02 * vout_final
meas tran settled when band=0 cross=last
let wake_us = (settled - 1u) * 1e6
let drift_mv = (second_half - first_half) * 1000
let refss_error_mv = (refss_at_run - fb_at_run) * 1000
meas tran vdd_level find v(VDD) at=3.5u
let vreg_hold_ratio = vreg_at_run / vdd_level
echo "wake_us = $&wake_us"
echo "vout_peak_v = $&vout_peak"
echo "vreg_min_v = $&vreg_min"
echo "vout_v = $&vout_final"
echo "drift_mv = $&drift_mv"
echo "vreg_hold_ratio = $&vreg_hold_ratio"
echo "ng_at_run_v = $&ng_at_run"
echo "refss_error_mv = $&refss_error_mv"
rusage all
.endc
.end
