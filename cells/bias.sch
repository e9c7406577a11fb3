v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -200 0 0 0 {name=p900 lab=VDD}
C {devices/iopin.sym} -200 20 0 0 {name=p901 lab=VSS}
C {devices/ipin.sym} -200 40 0 0 {name=p902 lab=PD}
C {devices/opin.sym} -200 60 0 0 {name=p903 lab=IBN_EA}
C {devices/opin.sym} -200 80 0 0 {name=p904 lab=IBN_CMP}
C {devices/opin.sym} -200 100 0 0 {name=p905 lab=BIAS_OK}
T {beta multiplier core} 0 -160 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 0 0 0 {name=M1 W=1.5 L=4 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 -30 0 0 {name=p1 lab=VDD}
C {devices/lab_pin.sym} -20 0 0 0 {name=p2 lab=GATE_P}
C {devices/lab_pin.sym} 20 30 0 0 {name=p3 lab=GATE_N}
C {devices/lab_pin.sym} 20 0 0 0 {name=p4 lab=VDD}
T {lvt on both sides so that the core stack fits in 1.62 v} 40 30 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 300 0 0 0 {name=M2 W=1.5 L=4 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 320 -30 0 0 {name=p5 lab=VDD}
C {devices/lab_pin.sym} 280 0 0 0 {name=p6 lab=GATE_P}
C {devices/lab_pin.sym} 320 30 0 0 {name=p7 lab=GATE_P}
C {devices/lab_pin.sym} 320 0 0 0 {name=p8 lab=VDD}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 200 0 0 {name=M3 W=2 L=4 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 170 0 0 {name=p9 lab=GATE_N}
C {devices/lab_pin.sym} -20 200 0 0 {name=p10 lab=GATE_N}
C {devices/lab_pin.sym} 20 230 0 0 {name=p11 lab=VSS}
C {devices/lab_pin.sym} 20 200 0 0 {name=p12 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 300 200 0 0 {name=M4 W=2 L=4 nf=1 mult=8 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 320 170 0 0 {name=p13 lab=GATE_P}
C {devices/lab_pin.sym} 280 200 0 0 {name=p14 lab=GATE_N}
C {devices/lab_pin.sym} 320 230 0 0 {name=p15 lab=CORE_R}
C {devices/lab_pin.sym} 320 200 0 0 {name=p16 lab=VSS}
T {k = 8 in weak inversion gives 0.15 uA with r1} 340 230 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 300 400 0 0 {name=R1 W=1 L=1300 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 300 370 0 0 {name=p17 lab=CORE_R}
C {devices/lab_pin.sym} 300 430 0 0 {name=p18 lab=VSS}
C {devices/lab_pin.sym} 280 400 0 0 {name=p19 lab=VSS}
T {output mirrors} 700 -160 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 700 0 0 0 {name=M5 W=10.5 L=4 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 720 -30 0 0 {name=p20 lab=VDD}
C {devices/lab_pin.sym} 680 0 0 0 {name=p21 lab=GATE_P}
C {devices/lab_pin.sym} 720 30 0 0 {name=p22 lab=IBN_EA}
C {devices/lab_pin.sym} 720 0 0 0 {name=p23 lab=VDD}
T {1.0 uA} 740 30 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1000 0 0 0 {name=M6 W=2.1 L=4 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1020 -30 0 0 {name=p24 lab=VDD}
C {devices/lab_pin.sym} 980 0 0 0 {name=p25 lab=GATE_P}
C {devices/lab_pin.sym} 1020 30 0 0 {name=p26 lab=IBN_CMP}
C {devices/lab_pin.sym} 1020 0 0 0 {name=p27 lab=VDD}
T {0.25 uA} 1040 30 0 0 0.2 0.2 {}
T {start-up} 1400 -160 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1400 0 0 0 {name=C1 model=cap_mim_m3_1 W=6.5 L=6.5 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1400 -30 0 0 {name=p28 lab=PD_B}
C {devices/lab_pin.sym} 1400 30 0 0 {name=p29 lab=START}
T {pd_b rises at power-down release and with the supply ramp, and c1 lifts start, which holds until the running core pulls it low} 1420 30 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1700 0 0 0 {name=M7 W=8 L=4 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1720 -30 0 0 {name=p30 lab=START}
C {devices/lab_pin.sym} 1680 0 0 0 {name=p31 lab=GATE_N}
C {devices/lab_pin.sym} 1720 30 0 0 {name=p32 lab=VSS}
C {devices/lab_pin.sym} 1720 0 0 0 {name=p33 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2000 0 0 0 {name=M8 W=0.42 L=20 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2020 -30 0 0 {name=p34 lab=GATE_P}
C {devices/lab_pin.sym} 1980 0 0 0 {name=p35 lab=START}
C {devices/lab_pin.sym} 2020 30 0 0 {name=p36 lab=GATE_N}
C {devices/lab_pin.sym} 2020 0 0 0 {name=p37 lab=VSS}
T {long l limits the kick current and the output overshoot} 2040 30 0 0 0.2 0.2 {}
T {current check} 0 600 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 760 0 0 {name=M9 W=1.5 L=4 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 730 0 0 {name=p301 lab=VDD}
C {devices/lab_pin.sym} -20 760 0 0 {name=p302 lab=GATE_P}
C {devices/lab_pin.sym} 20 790 0 0 {name=p303 lab=CHECK_MID}
C {devices/lab_pin.sym} 20 760 0 0 {name=p304 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 900 0 0 {name=M21 W=1.5 L=4 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 870 0 0 {name=p305 lab=CHECK_MID}
C {devices/lab_pin.sym} -20 900 0 0 {name=p306 lab=GATE_P}
C {devices/lab_pin.sym} 20 930 0 0 {name=p307 lab=NOK_EA}
C {devices/lab_pin.sym} 20 900 0 0 {name=p308 lab=VDD}
T {m9 and m21 are two copies of m2 in series, so the reference follows the core at about half its branch current} 40 930 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1060 0 0 {name=M10 W=1 L=8 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 1030 0 0 {name=p309 lab=NOK_EA}
C {devices/lab_pin.sym} -20 1060 0 0 {name=p310 lab=IBN_EA}
C {devices/lab_pin.sym} 20 1090 0 0 {name=p311 lab=CHECK_R}
C {devices/lab_pin.sym} 20 1060 0 0 {name=p312 lab=VSS}
T {the ea diode at 1/8 width on ibn_ea, so it wins once the delivered current passes about 80 percent of its final value (78 to 85 across corners)} 40 1090 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 0 1260 0 0 {name=R2 W=0.35 L=1260 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 1230 0 0 {name=p313 lab=CHECK_R}
C {devices/lab_pin.sym} 0 1290 0 0 {name=p314 lab=VSS}
C {devices/lab_pin.sym} -20 1260 0 0 {name=p315 lab=VSS}
T {the ea resistor at 1/8 (3600 squares), so the replica keeps the diode degeneration at every corner} 40 1290 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 760 0 0 {name=M11 W=0.42 L=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 420 730 0 0 {name=p316 lab=VDD}
C {devices/lab_pin.sym} 380 760 0 0 {name=p317 lab=NOK_EA}
C {devices/lab_pin.sym} 420 790 0 0 {name=p318 lab=OK_EA}
C {devices/lab_pin.sym} 420 760 0 0 {name=p319 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 400 960 0 0 {name=M12 W=0.42 L=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 420 930 0 0 {name=p320 lab=OK_EA}
C {devices/lab_pin.sym} 380 960 0 0 {name=p321 lab=NOK_EA}
C {devices/lab_pin.sym} 420 990 0 0 {name=p322 lab=VSS}
C {devices/lab_pin.sym} 420 960 0 0 {name=p323 lab=VSS}
T {long l limits the crowbar current while nok_ea crosses slowly} 440 990 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 700 760 0 0 {name=M13 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 720 730 0 0 {name=p324 lab=VDD}
C {devices/lab_pin.sym} 680 760 0 0 {name=p325 lab=OK_EA}
C {devices/lab_pin.sym} 720 790 0 0 {name=p326 lab=BIAS_OK_B}
C {devices/lab_pin.sym} 720 760 0 0 {name=p327 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 700 960 0 0 {name=M14 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 720 930 0 0 {name=p328 lab=BIAS_OK_B}
C {devices/lab_pin.sym} 680 960 0 0 {name=p329 lab=OK_EA}
C {devices/lab_pin.sym} 720 990 0 0 {name=p330 lab=VSS}
C {devices/lab_pin.sym} 720 960 0 0 {name=p331 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1000 760 0 0 {name=M22 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1020 730 0 0 {name=p332 lab=VDD}
C {devices/lab_pin.sym} 980 760 0 0 {name=p333 lab=BIAS_OK_B}
C {devices/lab_pin.sym} 1020 790 0 0 {name=p334 lab=BIAS_OK}
C {devices/lab_pin.sym} 1020 760 0 0 {name=p335 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1000 960 0 0 {name=M23 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1020 930 0 0 {name=p336 lab=BIAS_OK}
C {devices/lab_pin.sym} 980 960 0 0 {name=p337 lab=BIAS_OK_B}
C {devices/lab_pin.sym} 1020 990 0 0 {name=p338 lab=VSS}
C {devices/lab_pin.sym} 1020 960 0 0 {name=p339 lab=VSS}
T {minimum inverters, as bias_ok drives a single logic input} 740 990 0 0 0.2 0.2 {}
T {power down} 1200 600 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 760 0 0 {name=M15 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1220 730 0 0 {name=p65 lab=VDD}
C {devices/lab_pin.sym} 1180 760 0 0 {name=p66 lab=PD}
C {devices/lab_pin.sym} 1220 790 0 0 {name=p67 lab=PD_B}
C {devices/lab_pin.sym} 1220 760 0 0 {name=p68 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1200 960 0 0 {name=M16 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1220 930 0 0 {name=p69 lab=PD_B}
C {devices/lab_pin.sym} 1180 960 0 0 {name=p70 lab=PD}
C {devices/lab_pin.sym} 1220 990 0 0 {name=p71 lab=VSS}
C {devices/lab_pin.sym} 1220 960 0 0 {name=p72 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1500 760 0 0 {name=M17 W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1520 730 0 0 {name=p73 lab=VDD}
C {devices/lab_pin.sym} 1480 760 0 0 {name=p74 lab=PD_B}
C {devices/lab_pin.sym} 1520 790 0 0 {name=p75 lab=GATE_P}
C {devices/lab_pin.sym} 1520 760 0 0 {name=p76 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1800 760 0 0 {name=M18 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1820 730 0 0 {name=p77 lab=GATE_N}
C {devices/lab_pin.sym} 1780 760 0 0 {name=p78 lab=PD}
C {devices/lab_pin.sym} 1820 790 0 0 {name=p79 lab=VSS}
C {devices/lab_pin.sym} 1820 760 0 0 {name=p80 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2100 760 0 0 {name=M19 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2120 730 0 0 {name=p81 lab=START}
C {devices/lab_pin.sym} 2080 760 0 0 {name=p82 lab=PD}
C {devices/lab_pin.sym} 2120 790 0 0 {name=p83 lab=VSS}
C {devices/lab_pin.sym} 2120 760 0 0 {name=p84 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 2400 760 0 0 {name=M20 W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2420 730 0 0 {name=p340 lab=VDD}
C {devices/lab_pin.sym} 2380 760 0 0 {name=p341 lab=PD_B}
C {devices/lab_pin.sym} 2420 790 0 0 {name=p342 lab=NOK_EA}
C {devices/lab_pin.sym} 2420 760 0 0 {name=p343 lab=VDD}
T {holds nok_ea high in power down, so bias_ok starts low at pd release} 2440 790 0 0 0.2 0.2 {}
