ea open loop: gain, mid-band gain, offset, slew and power down, with a 1 uA bench current at IBN in place of the bias cell

* small-signal copy, held at OUT = 0.9 V by an inverting dc loop that opens above a few mHz
* the bench current is drawn from the same supply, so iq_ua is the total of the block
Vsupply_ac VDD_AC 0 {vdd}
Ibias_ac VDD_AC IBN_AC 1u
Vrefss_ac REFSS_AC 0 1.2
xac VDD_AC 0 FB_AC REFSS_AC OUT_AC IBN_AC 0 0 ea
Xload_ac OUT_AC 0 sky130_fd_pr__cap_mim_m3_1 W=22 L=22 MF=1
Eloop LOOP_DC 0 OUT_AC 0 -1
Vloop LOOP LOOP_DC 2.1
Lloop LOOP FB_AC 1e9
Cloop FB_AC AC_IN 1
Vac AC_IN 0 0 AC 1

* large-signal copy, differential 0.6 V steps about 1.2 V, then power down with the bias current removed
Vsupply VDD 0 {vdd}
Ibias VDD IBN PWL(0 1u 25.1u 1u 25.2u 0)
Vfb FB_DRIVE 0 PWL(0 0.9 5u 0.9 5.001u 1.5 15u 1.5 15.001u 0.9 35u 0.9)
Rfb FB_DRIVE FB 1k
Vrefss REFSS_DRIVE 0 PWL(0 1.5 5u 1.5 5.001u 0.9 15u 0.9 15.001u 1.5 35u 1.5)
Rrefss REFSS_DRIVE REFSS 1k
Vpd PD_DRIVE 0 PWL(0 0 25u 0 25.001u {vdd} 35u {vdd})
Rpd PD_DRIVE PD 10k
* the hold pin idles this copy from 25 us
xstep VDD 0 FB REFSS OUT IBN 0 PD ea
* a copy held in power-down pulls its output low
xpd VDD 0 FB REFSS OUT_PDOWN IBN_PDOWN VDD 0 ea
cpdown OUT_PDOWN 0 1p
Xload OUT 0 sky130_fd_pr__cap_mim_m3_1 W=22 L=22 MF=1

* steering at ss_cold start-up levels
Vsupply_st VDD_ST 0 {vdd}
Ibias_st VDD_ST IBN_ST 1u
Vfb_st FB_ST 0 0.78
xsteer VDD_ST 0 FB_ST 0 OUT_ST IBN_ST 0 0 ea
Xload_st OUT_ST 0 sky130_fd_pr__cap_mim_m3_1 W=22 L=22 MF=1

.control
set num_threads=1
save v(OUT_PDOWN) v(FB_AC) v(REFSS_AC) v(OUT_AC) v(OUT_ST) i(Vsupply_ac) v(OUT) i(Vsupply)
op
let offset = (v(FB_AC) - v(REFSS_AC)) * 1000
let iq = -i(Vsupply_ac) * 1e6
let steer = v(OUT_ST)
echo "offset_mv = $&offset"
echo "iq_ua = $&iq"
echo "out_steer_v = $&steer"

ac dec 20 0.01 100meg
let mag = abs(v(OUT_AC))
let phase = 180 / pi * cph(v(OUT_AC))
meas ac gain_low find mag at=0.1
meas ac gain_mid find mag at=300k
meas ac ugf when mag=1 fall=last
meas ac phase_ugf find phase at=ugf
let gain_db = 20 * log10(gain_low)
let ugf_mhz = ugf / 1e6
echo "gain_db = $&gain_db"
echo "mid_gain = $&gain_mid"
echo "ugf_mhz = $&ugf_mhz"
echo "phase_ugf_deg = $&phase_ugf"

tran 5n 35u 0 20n
meas tran rise_start when v(OUT)=0.6 rise=1
meas tran rise_end when v(OUT)=1.2 rise=1
meas tran fall_start when v(OUT)=1.2 fall=1
meas tran fall_end when v(OUT)=0.6 fall=1
meas tran out_pd find v(OUT) at=34.9u
meas tran ipd avg i(Vsupply) from=34u to=35u
let slew_up = 0.6 / (rise_end - rise_start) / 1e6
let slew_down = 0.6 / (fall_end - fall_start) / 1e6
let ipd_na = abs(ipd) * 1e9
echo "slew_up_v_per_us = $&slew_up"
echo "slew_down_v_per_us = $&slew_down"
echo "out_hold_v = $&out_pd"
meas tran out_pdown find v(OUT_PDOWN) at=34.9u
echo "out_pd_v = $&out_pdown"
echo "ipd_na = $&ipd_na"
.endc
.end
