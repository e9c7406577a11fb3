* withy-boost macro, hand-written top level

.subckt boost VDD VSS VOUT CLK VREF PD TRIM0 TRIM1 TRIM2 TRIM3 READY

* bias and logic
xbias VDD VSS PD IBN_EA IBN_CMP BIAS_OK bias
xctrl CLK PD BIAS_OK PG READY RUN HOLD CK_RUN VDD VSS ctrl

* regulation loop
xsoftstart VDD VSS VREF RUN FB REFSS softstart
xea VDD VSS FB REFSS VREG NG IBN_EA PD HOLD ea

* drawn core: drivers, doubler with its deep n-well on VDD, and pass device
xcore CK_RUN NG VREG VOUT VDD VSS core
xdecap VOUT VSS decap

* sensing
xpdswitch VDD VSS VOUT PD HOLD TOP pdswitch
xdivider TOP VSS VDD TRIM0 TRIM1 TRIM2 TRIM3 FB TAP96 TAP92 divider
xpgcomp VDD VSS VREF TAP96 TAP92 IBN_CMP PD PG pgcomp

* estimated wire loads between blocks
cw_vreg VREG VSS 40f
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
cw_hold HOLD VSS 15f
cw_pg PG VSS 5f
cw_bias_ok BIAS_OK VSS 5f
cw_trim0 TRIM0 VSS 10f
cw_trim1 TRIM1 VSS 10f
cw_trim2 TRIM2 VSS 10f
cw_trim3 TRIM3 VSS 10f
.ends boost
