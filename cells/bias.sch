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
C {devices/lab_pin.sym} 20 730 0 0 {name=p38 lab=VDD}
C {devices/lab_pin.sym} -20 760 0 0 {name=p39 lab=GATE_P}
C {devices/lab_pin.sym} 20 790 0 0 {name=p40 lab=CHECK}
C {devices/lab_pin.sym} 20 760 0 0 {name=p41 lab=VDD}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 960 0 0 {name=M10 W=2 L=4 nf=1 mult=5 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 930 0 0 {name=p42 lab=CHECK}
C {devices/lab_pin.sym} -20 960 0 0 {name=p43 lab=GATE_N}
C {devices/lab_pin.sym} 20 990 0 0 {name=p44 lab=CHECK_R}
C {devices/lab_pin.sym} 20 960 0 0 {name=p45 lab=VSS}
T {replica of m4 with k = 5, so check rises near 80 percent of the final current} 40 990 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 0 1160 0 0 {name=R2 W=1 L=1300 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 1130 0 0 {name=p46 lab=CHECK_R}
C {devices/lab_pin.sym} 0 1190 0 0 {name=p47 lab=VSS}
C {devices/lab_pin.sym} -20 1160 0 0 {name=p48 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 400 760 0 0 {name=M11 W=0.42 L=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 420 730 0 0 {name=p49 lab=VDD}
C {devices/lab_pin.sym} 380 760 0 0 {name=p50 lab=CHECK}
C {devices/lab_pin.sym} 420 790 0 0 {name=p51 lab=CHECK_B}
C {devices/lab_pin.sym} 420 760 0 0 {name=p52 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 400 960 0 0 {name=M12 W=0.42 L=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 420 930 0 0 {name=p53 lab=CHECK_B}
C {devices/lab_pin.sym} 380 960 0 0 {name=p54 lab=CHECK}
C {devices/lab_pin.sym} 420 990 0 0 {name=p55 lab=VSS}
C {devices/lab_pin.sym} 420 960 0 0 {name=p56 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 700 760 0 0 {name=M13 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 720 730 0 0 {name=p57 lab=VDD}
C {devices/lab_pin.sym} 680 760 0 0 {name=p58 lab=CHECK_B}
C {devices/lab_pin.sym} 720 790 0 0 {name=p59 lab=BIAS_OK}
C {devices/lab_pin.sym} 720 760 0 0 {name=p60 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 700 960 0 0 {name=M14 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 720 930 0 0 {name=p61 lab=BIAS_OK}
C {devices/lab_pin.sym} 680 960 0 0 {name=p62 lab=CHECK_B}
C {devices/lab_pin.sym} 720 990 0 0 {name=p63 lab=VSS}
C {devices/lab_pin.sym} 720 960 0 0 {name=p64 lab=VSS}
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
C {devices/lab_pin.sym} 1220 930 0 0 {name=p69 lab=PD_B_STACK}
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
C {devices/lab_pin.sym} 1820 790 0 0 {name=p79 lab=GATE_N_STACK}
C {devices/lab_pin.sym} 1820 760 0 0 {name=p80 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2100 760 0 0 {name=M19 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2120 730 0 0 {name=p81 lab=START}
C {devices/lab_pin.sym} 2080 760 0 0 {name=p82 lab=PD}
C {devices/lab_pin.sym} 2120 790 0 0 {name=p83 lab=VSS}
C {devices/lab_pin.sym} 2120 760 0 0 {name=p84 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2400 760 0 0 {name=M20 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2420 730 0 0 {name=p85 lab=CHECK}
C {devices/lab_pin.sym} 2380 760 0 0 {name=p86 lab=PD}
C {devices/lab_pin.sym} 2420 790 0 0 {name=p87 lab=CHECK_STACK}
C {devices/lab_pin.sym} 2420 760 0 0 {name=p88 lab=VSS}
T {slow power down} 1500 1040 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 2700 1200 0 0 {name=R3 W=0.35 L=540 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2700 1170 0 0 {name=p89 lab=PD}
C {devices/lab_pin.sym} 2700 1230 0 0 {name=p90 lab=PD_SLOW}
C {devices/lab_pin.sym} 2680 1200 0 0 {name=p91 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 3000 1200 0 0 {name=M21 W=10 L=10 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 3020 1170 0 0 {name=p92 lab=VSS}
C {devices/lab_pin.sym} 2980 1200 0 0 {name=p93 lab=PD_SLOW}
C {devices/lab_pin.sym} 3020 1230 0 0 {name=p94 lab=VSS}
C {devices/lab_pin.sym} 3020 1200 0 0 {name=p95 lab=VSS}
T {r3 (about 0.5 Mohm) and the gate of m21 (about 0.85 pF) make pd_slow, which follows pd with a time constant near 0.5 us.
each pull to a power-down level below now waits for pd_slow, so at pd entry it closes over tens of nanoseconds and no node
is kicked past a rail; at pd release pd_slow is still high and the pulls let go with pd, exactly as before} 2700 1280 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 1200 0 0 {name=M22 W=2 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1520 1170 0 0 {name=p96 lab=PD_B}
C {devices/lab_pin.sym} 1480 1200 0 0 {name=p97 lab=PD_SLOW}
C {devices/lab_pin.sym} 1520 1230 0 0 {name=p98 lab=PD_B_STACK}
C {devices/lab_pin.sym} 1520 1200 0 0 {name=p99 lab=VSS}
T {wide, so that at release m16 alone sets when pd_b rises and the start kick is unchanged} 1520 1230 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 1400 0 0 {name=M23 W=0.42 L=8 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1820 1370 0 0 {name=p100 lab=GATE_N_STACK}
C {devices/lab_pin.sym} 1780 1400 0 0 {name=p101 lab=PD_SLOW}
C {devices/lab_pin.sym} 1820 1430 0 0 {name=p102 lab=VSS}
C {devices/lab_pin.sym} 1820 1400 0 0 {name=p103 lab=VSS}
T {long, so that gate_n falls over about 300 ns and m4 kicks core_r only tens of mV below vss} 1820 1430 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2400 1600 0 0 {name=M24 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2420 1570 0 0 {name=p104 lab=CHECK_STACK}
C {devices/lab_pin.sym} 2380 1600 0 0 {name=p105 lab=PD_SLOW}
C {devices/lab_pin.sym} 2420 1630 0 0 {name=p106 lab=VSS}
C {devices/lab_pin.sym} 2420 1600 0 0 {name=p107 lab=VSS}
T {check falls over tens of ns as pd_slow passes threshold, slowly enough that check_b is not kicked below vss;
minimum width, so that the node below m20 takes little of check's charge when m20 turns on first} 2420 1630 0 0 0.2 0.2 {}
