ea open loop: gain, mid-band gain, offset, input range, slew, hold level and power down, with a 1 uA bench current at IBN in place of the bias cell

* small-signal copy, held at OUT near 1 V by an inverting dc loop that opens above a few mHz
* the bench current is drawn from the same supply, so iq_ua is the total of the block
Vsupply_ac VDD_AC 0 {vdd}
Ibias_ac VDD_AC IBN_AC 1u
Vrefss_ac REFSS_AC 0 1.2
Vvreg_ac VREG_AC 0 {vdd / 2}
xac VDD_AC 0 FB_AC REFSS_AC VREG_AC OUT_AC IBN_AC 0 0 ea
* the pass devices have supplies of their own, so iq_ua and ipd_na are the ea's alone
Vpass_ac VDD_PASS_AC 0 {vdd}
xpass_ac VDD_PASS_AC OUT_AC VREG_AC 0 pass
Eloop LOOP_DC 0 OUT_AC 0 -1
Vloop LOOP LOOP_DC 2.2
Lloop LOOP FB_AC 1e9
Cloop FB_AC AC_IN 1
Vac AC_IN 0 0 AC 1

* the same at the bottom of the input range
Vsupply_low VDD_LOW 0 {vdd}
Ibias_low VDD_LOW IBN_LOW 1u
Vrefss_low REFSS_LOW 0 0.7
xlow VDD_LOW 0 FB_LOW REFSS_LOW VREG_AC OUT_LOW IBN_LOW 0 0 ea
xpass_low VDD_PASS_AC OUT_LOW VREG_AC 0 pass
Eloop_low LOOP_DC_LOW 0 OUT_LOW 0 -1
Vloop_low LOOP_LOW LOOP_DC_LOW 1.7
Lloop_low LOOP_LOW FB_LOW 1e9
Cloop_low FB_LOW AC_IN_LOW 1
Vac_low AC_IN_LOW 0 0 AC 1

* hold: the loop around the pass device alone, with fb and refss at the level of beta x vdd
Vsupply_hold VDD_HOLD 0 {vdd}
Ibias_hold VDD_HOLD IBN_HOLD 1u
Vfb_hold FB_HOLD 0 {0.48 * vdd}
xhold VDD_HOLD 0 FB_HOLD FB_HOLD VREG_HOLD OUT_HOLD IBN_HOLD 0 VDD_HOLD ea
xpass_hold VDD_HOLD OUT_HOLD VREG_HOLD 0 pass

* large-signal copy: differential 0.6 V steps about 1.2 V, then steps of FB alone, then power down
Vsupply VDD 0 {vdd}
Ibias VDD IBN PWL(0 1u 35.1u 1u 35.2u 0)
Vfb FB_DRIVE 0 PWL(0 0.9 5u 0.9 5.001u 1.5 15u 1.5 15.001u 0.9 20u 0.9 20.001u 1.5 25u 1.5 25.001u 0.9 45u 0.9)
Rfb FB_DRIVE FB 1k
Vrefss REFSS_DRIVE 0 PWL(0 1.5 5u 1.5 5.001u 0.9 15u 0.9 15.001u 1.5 20u 1.5 20.001u 1.2 45u 1.2)
Rrefss REFSS_DRIVE REFSS 1k
Vpd PD_DRIVE 0 PWL(0 0 35u 0 35.001u {vdd} 45u {vdd})
Rpd PD_DRIVE PD 10k
Vhold HOLD_DRIVE 0 PWL(0 0 35u 0 35.001u {vdd} 45u {vdd})
Rhold HOLD_DRIVE HOLD 10k
xstep VDD 0 FB REFSS VREG OUT IBN PD HOLD ea
Vpass VDD_PASS 0 {vdd}
xpass VDD_PASS OUT VREG 0 pass
Vvreg VREG 0 {vdd / 2}

.control
set num_threads=1
save v(VDD_HOLD) v(FB_AC) v(REFSS_AC) v(OUT_AC) v(OUT_LOW) v(VREG_HOLD) v(OUT_HOLD) i(Vsupply_ac) v(OUT) i(Vsupply)
op
let offset = (v(FB_AC) - v(REFSS_AC)) * 1000
let iq = -i(Vsupply_ac) * 1e6
let hold_ratio = v(VREG_HOLD) / v(VDD_HOLD)
echo "offset_mv = $&offset"
echo "iq_ua = $&iq"
echo "vreg_hold_ratio = $&hold_ratio"
print v(OUT_AC) v(OUT_LOW) v(OUT_HOLD) v(VREG_HOLD)

ac dec 20 0.01 100meg
let mag = abs(v(OUT_AC))
let phase = 180 / pi * cph(v(OUT_AC))
let mag_low = abs(v(OUT_LOW))
meas ac gain_low find mag at=0.1
meas ac gain_low_cm find mag_low at=0.1
meas ac gain_mid find mag at=300k
meas ac gain_1m find mag at=1meg
meas ac gain_100k find mag at=100k
let gain_db = 20 * log10(gain_low)
let gain_0v7_db = 20 * log10(gain_low_cm)
echo "gain_db = $&gain_db"
echo "gain_0v7_db = $&gain_0v7_db"
echo "mid_gain_100k = $&gain_100k"
echo "mid_gain = $&gain_mid"
echo "gain_1meg = $&gain_1m"

tran 5n 45u 0 20n
meas tran rise_start when v(OUT)=0.6 rise=1 td=5u
meas tran rise_end when v(OUT)=1.2 rise=1 td=5u
meas tran fall_start when v(OUT)=1.2 fall=1 td=15u
meas tran fall_end when v(OUT)=0.6 fall=1 td=15u
meas tran fb_rise_start when v(OUT)=0.6 rise=1 td=20u
meas tran fb_rise_end when v(OUT)=1.2 rise=1 td=20u
meas tran fb_fall_start when v(OUT)=1.2 fall=1 td=25u
meas tran fb_fall_end when v(OUT)=0.6 fall=1 td=25u
let slew_up = 0.6 / (rise_end - rise_start) / 1e6
let slew_down = 0.6 / (fall_end - fall_start) / 1e6
let slew_fb_up = 0.6 / (fb_rise_end - fb_rise_start) / 1e6
let slew_fb_down = 0.6 / (fb_fall_end - fb_fall_start) / 1e6
echo "slew_up_v_per_us = $&slew_up"
echo "slew_down_v_per_us = $&slew_down"
echo "slew_fb_up_v_per_us = $&slew_fb_up"
echo "slew_fb_down_v_per_us = $&slew_fb_down"
meas tran out_pd find v(OUT) at=44.9u
meas tran ipd avg i(Vsupply) from=44u to=45u
let ipd_na = abs(ipd) * 1e9
echo "out_pd_v = $&out_pd"
echo "ipd_na = $&ipd_na"
.endc
.end
