* withy-boost macro, hand-written top level

.subckt boost VDD VSS VOUT CLK VREF PD TRIM0 TRIM1 TRIM2 TRIM3 READY

* bias and logic
xbias VDD VSS PD IBN_EA IBN_CMP BIAS_OK bias
xctrl CLK PD BIAS_OK PG TRIM0 TRIM1 TRIM2 TRIM3 READY RUN HOLD CK_RUN
+ SEL0 SEL1 SEL2 SEL3 SEL4 SEL5 SEL6 SEL7 SEL8 SEL9 SEL10 SEL11 SEL12 SEL13 SEL14 SEL15
+ VDD VSS ctrl

* regulation loop
xsoftstart VDD VSS VREF RUN REFSS softstart
* PD holds the pass on and VREG at VDD; HOLD holds it off from PD release until RUN
xea VDD VSS FB REFSS NG IBN_EA PD HOLD ea
xpass VDD NG VREG VSS pass

* pump
xdrivers CK_RUN BP1 BP2 VREG VSS drivers
xdoubler VREG VOUT BP1 BP2 VDD_DNW VSS doubler
* deep n-well tie, estimated well and wire resistance
rw_dnw VDD VDD_DNW 100
xdecap VOUT VSS decap

* sensing
xpdswitch VDD VSS VOUT PD TOP pdswitch
xdivider TOP VSS SEL0 SEL1 SEL2 SEL3 SEL4 SEL5 SEL6 SEL7 SEL8 SEL9 SEL10 SEL11 SEL12 SEL13
+ SEL14 SEL15 FB TAP96 TAP92 divider
xpgcomp VDD VSS VREF TAP96 TAP92 IBN_CMP PD PG pgcomp

* estimated wire loads between blocks
cw_vreg VREG VSS 40f
cw_bp1 BP1 VSS 30f
cw_bp2 BP2 VSS 30f
cw_vout VOUT VSS 60f
cw_ng NG VSS 15f
cw_fb FB VSS 10f
cw_top TOP VSS 15f
cw_refss REFSS VSS 10f
cw_tap96 TAP96 VSS 10f
cw_tap92 TAP92 VSS 10f
cw_ibn_ea IBN_EA VSS 10f
cw_ibn_cmp IBN_CMP VSS 10f
cw_ck_run CK_RUN VSS 20f
cw_run RUN VSS 10f
cw_hold HOLD VSS 10f
cw_pg PG VSS 5f
cw_bias_ok BIAS_OK VSS 5f
.ends boost
