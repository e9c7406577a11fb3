v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -200 0 0 0 {name=p900 lab=VDD}
C {devices/iopin.sym} -200 20 0 0 {name=p901 lab=VSS}
C {devices/ipin.sym} -200 40 0 0 {name=p902 lab=VREF}
C {devices/ipin.sym} -200 60 0 0 {name=p903 lab=IBN}
C {devices/ipin.sym} -200 80 0 0 {name=p904 lab=PD}
C {devices/ipin.sym} -200 100 0 0 {name=p905 lab=BIAS_OK}
C {devices/iopin.sym} -200 120 0 0 {name=p906 lab=VL}
C {devices/opin.sym} -200 140 0 0 {name=p907 lab=VL_OK}
T {power-down inverse} 0 -160 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 0 0 0 {name=M1 W=0.42 L=0.5 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 -30 0 0 {name=p0 lab=VDD}
C {devices/lab_pin.sym} -20 0 0 0 {name=p1 lab=PD}
C {devices/lab_pin.sym} 20 30 0 0 {name=p2 lab=PD_B}
C {devices/lab_pin.sym} 20 0 0 0 {name=p3 lab=VDD}
T {thick oxide because pd_b swings to vdd on a gate} 40 30 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 300 0 0 0 {name=M2 W=0.42 L=0.5 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 320 -30 0 0 {name=p4 lab=PD_B}
C {devices/lab_pin.sym} 280 0 0 0 {name=p5 lab=PD}
C {devices/lab_pin.sym} 320 30 0 0 {name=p6 lab=VSS}
C {devices/lab_pin.sym} 320 0 0 0 {name=p7 lab=VSS}
T {minimum thick device, static node} 340 30 0 0 0.2 0.2 {}
T {tail mirror, ibn from the bias} 0 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 400 0 0 {name=M3 W=1 L=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 370 0 0 {name=p8 lab=IBN}
C {devices/lab_pin.sym} -20 400 0 0 {name=p9 lab=IBN}
C {devices/lab_pin.sym} 20 430 0 0 {name=p10 lab=VSS}
C {devices/lab_pin.sym} 20 400 0 0 {name=p11 lab=VSS}
T {diode for the 0.25 ua of ibn} 40 430 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 400 0 0 {name=M4 W=1 L=4 nf=1 mult=8 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 320 370 0 0 {name=p12 lab=SOURCE_P}
C {devices/lab_pin.sym} 280 400 0 0 {name=p13 lab=IBN}
C {devices/lab_pin.sym} 320 430 0 0 {name=p14 lab=VSS}
C {devices/lab_pin.sym} 320 400 0 0 {name=p15 lab=VSS}
T {x8 per side, 2 ua each, for the slew at wake} 340 430 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 400 0 0 {name=M5 W=1 L=4 nf=1 mult=8 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 620 370 0 0 {name=p16 lab=SOURCE_N}
C {devices/lab_pin.sym} 580 400 0 0 {name=p17 lab=IBN}
C {devices/lab_pin.sym} 620 430 0 0 {name=p18 lab=VSS}
C {devices/lab_pin.sym} 620 400 0 0 {name=p19 lab=VSS}
T {matches m4} 640 430 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 900 400 0 0 {name=M6 W=0.42 L=0.5 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 920 370 0 0 {name=p20 lab=IBN}
C {devices/lab_pin.sym} 880 400 0 0 {name=p21 lab=PD}
C {devices/lab_pin.sym} 920 430 0 0 {name=p22 lab=VSS}
C {devices/lab_pin.sym} 920 400 0 0 {name=p23 lab=VSS}
T {thick oxide, gate at vdd in power-down} 940 430 0 0 0.2 0.2 {}
T {input pair, degenerated, feedback on the diode side} 0 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 800 0 0 {name=M7 W=2 L=1 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 770 0 0 {name=p24 lab=MIRROR}
C {devices/lab_pin.sym} -20 800 0 0 {name=p25 lab=FB}
C {devices/lab_pin.sym} 20 830 0 0 {name=p26 lab=SOURCE_P}
C {devices/lab_pin.sym} 20 800 0 0 {name=p27 lab=VSS}
T {thick oxide because the drain reaches vdd in power-down, and its threshold lets ng reach 0.4 v, ss_cold} 40 830 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 300 800 0 0 {name=M8 W=2 L=1 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 320 770 0 0 {name=p28 lab=NG}
C {devices/lab_pin.sym} 280 800 0 0 {name=p29 lab=VREF}
C {devices/lab_pin.sym} 320 830 0 0 {name=p30 lab=SOURCE_N}
C {devices/lab_pin.sym} 320 800 0 0 {name=p31 lab=VSS}
T {matches m7} 340 830 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_xhigh_po.sym} 600 800 0 0 {name=R1 W=0.35 L=60 model=res_xhigh_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 600 770 0 0 {name=p32 lab=SOURCE_P}
C {devices/lab_pin.sym} 600 830 0 0 {name=p33 lab=SOURCE_N}
C {devices/lab_pin.sym} 580 800 0 0 {name=p34 lab=VSS}
T {sets gm for the crossover, no dc drop across it} 640 830 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 900 800 0 0 {name=M9 W=1 L=2 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 920 770 0 0 {name=p35 lab=VDD}
C {devices/lab_pin.sym} 880 800 0 0 {name=p36 lab=MIRROR}
C {devices/lab_pin.sym} 920 830 0 0 {name=p37 lab=MIRROR}
C {devices/lab_pin.sym} 920 800 0 0 {name=p38 lab=VDD}
T {lvt keeps m7 saturated with fb above vref at 1.62 v, ss_cold} 940 830 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1200 800 0 0 {name=M10 W=1 L=2 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1220 770 0 0 {name=p39 lab=VDD}
C {devices/lab_pin.sym} 1180 800 0 0 {name=p40 lab=MIRROR}
C {devices/lab_pin.sym} 1220 830 0 0 {name=p41 lab=NG}
C {devices/lab_pin.sym} 1220 800 0 0 {name=p42 lab=VDD}
T {matches m9, lifts ng to within 0.2 v of vdd} 1240 830 0 0 0.2 0.2 {}
T {pass device and compensation} 0 1040 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1200 0 0 {name=M11 W=40 L=0.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 1170 0 0 {name=p43 lab=VDD}
C {devices/lab_pin.sym} -20 1200 0 0 {name=p44 lab=NG}
C {devices/lab_pin.sym} 20 1230 0 0 {name=p45 lab=VL}
C {devices/lab_pin.sym} 20 1200 0 0 {name=p46 lab=VDD}
T {standard vt so it is off with the gate 0.2 v below vdd, ff_hot} 40 1230 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 300 1200 0 0 {name=M12 W=0.42 L=0.5 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 320 1170 0 0 {name=p47 lab=VDD}
C {devices/lab_pin.sym} 280 1200 0 0 {name=p48 lab=PD_B}
C {devices/lab_pin.sym} 320 1230 0 0 {name=p49 lab=NG}
C {devices/lab_pin.sym} 320 1200 0 0 {name=p50 lab=VDD}
T {thick oxide, holds the pass device off in power-down with its gate at vss} 340 1230 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 600 1200 0 0 {name=C1 model=cap_mim_m3_1 W=20 L=20 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 600 1170 0 0 {name=p51 lab=NG}
C {devices/lab_pin.sym} 600 1230 0 0 {name=p52 lab=ZERO}
T {miller capacitance from the pass gate to vl} 640 1230 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_xhigh_po.sym} 900 1200 0 0 {name=R2 W=0.35 L=4 model=res_xhigh_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 900 1170 0 0 {name=p53 lab=ZERO}
C {devices/lab_pin.sym} 900 1230 0 0 {name=p54 lab=VL}
C {devices/lab_pin.sym} 880 1200 0 0 {name=p55 lab=VSS}
T {left-half-plane zero near the crossover} 940 1230 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 1200 0 0 {name=M13 W=10 L=10 nf=1 mult=12 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1220 1170 0 0 {name=p56 lab=VSS}
C {devices/lab_pin.sym} 1180 1200 0 0 {name=p57 lab=VL}
C {devices/lab_pin.sym} 1220 1230 0 0 {name=p58 lab=VSS}
C {devices/lab_pin.sym} 1220 1200 0 0 {name=p59 lab=VSS}
T {about 10 pf on vl for the cells' edges} 1240 1230 0 0 0.2 0.2 {}
T {divider, open in power-down} 0 1440 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_xhigh_po.sym} 0 1600 0 0 {name=R3 W=1 L=13.5 model=res_xhigh_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 1570 0 0 {name=p60 lab=VL}
C {devices/lab_pin.sym} 0 1630 0 0 {name=p61 lab=TAP_OK}
C {devices/lab_pin.sym} -20 1600 0 0 {name=p62 lab=VSS}
T {divider current sets the lowest pass gm} 40 1630 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_xhigh_po.sym} 300 1600 0 0 {name=R5 W=1 L=12.1 model=res_xhigh_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 300 1570 0 0 {name=p63 lab=TAP_OK}
C {devices/lab_pin.sym} 300 1630 0 0 {name=p64 lab=FB}
C {devices/lab_pin.sym} 280 1600 0 0 {name=p65 lab=VSS}
T {tap_ok reaches vref at vl = 1.30 v} 340 1630 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_xhigh_po.sym} 600 1600 0 0 {name=R4 W=1 L=150 model=res_xhigh_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 600 1570 0 0 {name=p66 lab=FB}
C {devices/lab_pin.sym} 600 1630 0 0 {name=p67 lab=DIVIDER_FOOT}
C {devices/lab_pin.sym} 580 1600 0 0 {name=p68 lab=VSS}
T {vl = 1.40 v with the heads of the three} 640 1630 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 900 1600 0 0 {name=M14 W=1 L=0.5 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 920 1570 0 0 {name=p69 lab=DIVIDER_FOOT}
C {devices/lab_pin.sym} 880 1600 0 0 {name=p70 lab=PD_B}
C {devices/lab_pin.sym} 920 1630 0 0 {name=p71 lab=VSS}
C {devices/lab_pin.sym} 920 1600 0 0 {name=p72 lab=VSS}
T {thick oxide, gate at vdd, a few mv at the divider current} 940 1630 0 0 0.2 0.2 {}
T {floor from vref in power-down and until bias_ok} 0 1840 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 2000 0 0 {name=M26 W=0.42 L=0.5 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 1970 0 0 {name=p73 lab=VDD}
C {devices/lab_pin.sym} -20 2000 0 0 {name=p74 lab=BIAS_OK}
C {devices/lab_pin.sym} 20 2030 0 0 {name=p75 lab=BIAS_OK_B}
C {devices/lab_pin.sym} 20 2000 0 0 {name=p76 lab=VDD}
T {thick oxide throughout the vdd domain} 40 2030 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 300 2000 0 0 {name=M27 W=0.42 L=0.5 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 320 1970 0 0 {name=p77 lab=BIAS_OK_B}
C {devices/lab_pin.sym} 280 2000 0 0 {name=p78 lab=BIAS_OK}
C {devices/lab_pin.sym} 320 2030 0 0 {name=p79 lab=VSS}
C {devices/lab_pin.sym} 320 2000 0 0 {name=p80 lab=VSS}
T {minimum thick device} 340 2030 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 600 2000 0 0 {name=M28 W=0.84 L=0.5 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 620 1970 0 0 {name=p81 lab=VDD}
C {devices/lab_pin.sym} 580 2000 0 0 {name=p82 lab=PD}
C {devices/lab_pin.sym} 620 2030 0 0 {name=p83 lab=FLOOR_STACK}
C {devices/lab_pin.sym} 620 2000 0 0 {name=p84 lab=VDD}
T {twice the width for the stack} 640 2030 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 900 2000 0 0 {name=M29 W=0.84 L=0.5 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 920 1970 0 0 {name=p85 lab=FLOOR_STACK}
C {devices/lab_pin.sym} 880 2000 0 0 {name=p86 lab=BIAS_OK_B}
C {devices/lab_pin.sym} 920 2030 0 0 {name=p87 lab=FLOOR_OFF}
C {devices/lab_pin.sym} 920 2000 0 0 {name=p88 lab=VDD}
T {matches m28} 940 2030 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1200 2000 0 0 {name=M30 W=0.42 L=0.5 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1220 1970 0 0 {name=p89 lab=FLOOR_OFF}
C {devices/lab_pin.sym} 1180 2000 0 0 {name=p90 lab=PD}
C {devices/lab_pin.sym} 1220 2030 0 0 {name=p91 lab=VSS}
C {devices/lab_pin.sym} 1220 2000 0 0 {name=p92 lab=VSS}
T {minimum thick device} 1240 2030 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1500 2000 0 0 {name=M31 W=0.42 L=0.5 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1520 1970 0 0 {name=p93 lab=FLOOR_OFF}
C {devices/lab_pin.sym} 1480 2000 0 0 {name=p94 lab=BIAS_OK_B}
C {devices/lab_pin.sym} 1520 2030 0 0 {name=p95 lab=VSS}
C {devices/lab_pin.sym} 1520 2000 0 0 {name=p96 lab=VSS}
T {minimum thick device} 1540 2030 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1800 2000 0 0 {name=M15 W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1820 1970 0 0 {name=p97 lab=VREF}
C {devices/lab_pin.sym} 1780 2000 0 0 {name=p98 lab=FLOOR_OFF}
C {devices/lab_pin.sym} 1820 2030 0 0 {name=p99 lab=VL}
C {devices/lab_pin.sym} 1820 2000 0 0 {name=p100 lab=VL}
T {holds vl at vref until the loop has its tail current, and sinks the pass device's leakage; n-well on vl so the gate sees at most vdd - vl} 1840 2030 0 0 0.2 0.2 {}
T {vl good, which releases the clock and ctrl's reset} 0 2240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 2400 0 0 {name=M16 W=2 L=1 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 2370 0 0 {name=p101 lab=OK_MIRROR}
C {devices/lab_pin.sym} -20 2400 0 0 {name=p102 lab=TAP_OK}
C {devices/lab_pin.sym} 20 2430 0 0 {name=p103 lab=OK_SOURCE}
C {devices/lab_pin.sym} 20 2400 0 0 {name=p104 lab=VSS}
T {thick oxide because the drain reaches vdd} 40 2430 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 300 2400 0 0 {name=M17 W=2 L=1 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 320 2370 0 0 {name=p105 lab=OK_DRAIN}
C {devices/lab_pin.sym} 280 2400 0 0 {name=p106 lab=VREF}
C {devices/lab_pin.sym} 320 2430 0 0 {name=p107 lab=OK_SOURCE}
C {devices/lab_pin.sym} 320 2400 0 0 {name=p108 lab=VSS}
T {matches m16} 340 2430 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 2400 0 0 {name=M18 W=1 L=4 nf=1 mult=2 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 620 2370 0 0 {name=p109 lab=OK_SOURCE}
C {devices/lab_pin.sym} 580 2400 0 0 {name=p110 lab=IBN}
C {devices/lab_pin.sym} 620 2430 0 0 {name=p111 lab=VSS}
C {devices/lab_pin.sym} 620 2400 0 0 {name=p112 lab=VSS}
T {x2, 0.5 ua} 640 2430 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 900 2400 0 0 {name=M19 W=1 L=1 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 920 2370 0 0 {name=p113 lab=VDD}
C {devices/lab_pin.sym} 880 2400 0 0 {name=p114 lab=OK_MIRROR}
C {devices/lab_pin.sym} 920 2430 0 0 {name=p115 lab=OK_MIRROR}
C {devices/lab_pin.sym} 920 2400 0 0 {name=p116 lab=VDD}
T {thick oxide because ok_out swings from vss to vdd} 940 2430 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1200 2400 0 0 {name=M20 W=1 L=1 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1220 2370 0 0 {name=p117 lab=VDD}
C {devices/lab_pin.sym} 1180 2400 0 0 {name=p118 lab=OK_MIRROR}
C {devices/lab_pin.sym} 1220 2430 0 0 {name=p119 lab=OK_OUT}
C {devices/lab_pin.sym} 1220 2400 0 0 {name=p120 lab=VDD}
T {matches m19} 1240 2430 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1500 2400 0 0 {name=M21 W=0.42 L=0.5 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1520 2370 0 0 {name=p121 lab=OK_OUT}
C {devices/lab_pin.sym} 1480 2400 0 0 {name=p122 lab=PD}
C {devices/lab_pin.sym} 1520 2430 0 0 {name=p123 lab=VSS}
C {devices/lab_pin.sym} 1520 2400 0 0 {name=p124 lab=VSS}
T {vl_ok low in power-down} 1540 2430 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1800 2400 0 0 {name=M22 W=0.42 L=0.5 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1820 2370 0 0 {name=p125 lab=VDD}
C {devices/lab_pin.sym} 1780 2400 0 0 {name=p126 lab=OK_OUT}
C {devices/lab_pin.sym} 1820 2430 0 0 {name=p127 lab=OK_B}
C {devices/lab_pin.sym} 1820 2400 0 0 {name=p128 lab=VDD}
T {squares the comparator's slow edge on vdd} 1840 2430 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2100 2400 0 0 {name=M23 W=0.42 L=0.5 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2120 2370 0 0 {name=p129 lab=OK_B}
C {devices/lab_pin.sym} 2080 2400 0 0 {name=p130 lab=OK_OUT}
C {devices/lab_pin.sym} 2120 2430 0 0 {name=p131 lab=VSS}
C {devices/lab_pin.sym} 2120 2400 0 0 {name=p132 lab=VSS}
T {minimum thick device} 2140 2430 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2400 2400 0 0 {name=M24 W=0.42 L=0.5 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2420 2370 0 0 {name=p133 lab=VDD}
C {devices/lab_pin.sym} 2380 2400 0 0 {name=p134 lab=OK_B}
C {devices/lab_pin.sym} 2420 2430 0 0 {name=p135 lab=VL_OK}
C {devices/lab_pin.sym} 2420 2400 0 0 {name=p136 lab=VDD}
T {minimum thick device} 2440 2430 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2700 2400 0 0 {name=M25 W=0.42 L=0.5 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2720 2370 0 0 {name=p137 lab=VL_OK}
C {devices/lab_pin.sym} 2680 2400 0 0 {name=p138 lab=OK_B}
C {devices/lab_pin.sym} 2720 2430 0 0 {name=p139 lab=VSS}
C {devices/lab_pin.sym} 2720 2400 0 0 {name=p140 lab=VSS}
T {minimum thick device} 2740 2430 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 3000 2400 0 0 {name=M32 W=1 L=0.5 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 3020 2370 0 0 {name=p241 lab=OK_OUT}
C {devices/lab_pin.sym} 2980 2400 0 0 {name=p242 lab=PD_B}
C {devices/lab_pin.sym} 3020 2430 0 0 {name=p243 lab=OK_DRAIN}
C {devices/lab_pin.sym} 3020 2400 0 0 {name=p244 lab=VSS}
T {opens in power-down, because m21 would otherwise draw m16's current backwards through m17} 3040 2430 0 0 0.2 0.2 {}
T {estimated wire loads} 0 2640 0 0 0.2 0.2 {}
C {devices/capa.sym} 0 2800 0 0 {name=CW141 m=1 value=2f device="estimated wire"}
C {devices/lab_pin.sym} 0 2770 0 0 {name=p141 lab=NG}
C {devices/lab_pin.sym} 0 2830 0 0 {name=p142 lab=VSS}
C {devices/capa.sym} 300 2800 0 0 {name=CW143 m=1 value=2f device="estimated wire"}
C {devices/lab_pin.sym} 300 2770 0 0 {name=p143 lab=FB}
C {devices/lab_pin.sym} 300 2830 0 0 {name=p144 lab=VSS}
C {devices/capa.sym} 600 2800 0 0 {name=CW145 m=1 value=2f device="estimated wire"}
C {devices/lab_pin.sym} 600 2770 0 0 {name=p145 lab=MIRROR}
C {devices/lab_pin.sym} 600 2830 0 0 {name=p146 lab=VSS}
C {devices/capa.sym} 900 2800 0 0 {name=CW147 m=1 value=2f device="estimated wire"}
C {devices/lab_pin.sym} 900 2770 0 0 {name=p147 lab=PD_B}
C {devices/lab_pin.sym} 900 2830 0 0 {name=p148 lab=VSS}
C {devices/capa.sym} 1200 2800 0 0 {name=CW149 m=1 value=2f device="estimated wire"}
C {devices/lab_pin.sym} 1200 2770 0 0 {name=p149 lab=TAP_OK}
C {devices/lab_pin.sym} 1200 2830 0 0 {name=p150 lab=VSS}
C {devices/capa.sym} 1500 2800 0 0 {name=CW151 m=1 value=2f device="estimated wire"}
C {devices/lab_pin.sym} 1500 2770 0 0 {name=p151 lab=OK_OUT}
C {devices/lab_pin.sym} 1500 2830 0 0 {name=p152 lab=VSS}
C {devices/capa.sym} 1800 2800 0 0 {name=CW153 m=1 value=2f device="estimated wire"}
C {devices/lab_pin.sym} 1800 2770 0 0 {name=p153 lab=OK_B}
C {devices/lab_pin.sym} 1800 2830 0 0 {name=p154 lab=VSS}
C {devices/capa.sym} 2100 2800 0 0 {name=CW155 m=1 value=2f device="estimated wire"}
C {devices/lab_pin.sym} 2100 2770 0 0 {name=p155 lab=VL_OK}
C {devices/lab_pin.sym} 2100 2830 0 0 {name=p156 lab=VSS}
C {devices/capa.sym} 2400 2800 0 0 {name=CW157 m=1 value=2f device="estimated wire"}
C {devices/lab_pin.sym} 2400 2770 0 0 {name=p157 lab=BIAS_OK_B}
C {devices/lab_pin.sym} 2400 2830 0 0 {name=p158 lab=VSS}
C {devices/capa.sym} 2700 2800 0 0 {name=CW159 m=1 value=2f device="estimated wire"}
C {devices/lab_pin.sym} 2700 2770 0 0 {name=p159 lab=FLOOR_OFF}
C {devices/lab_pin.sym} 2700 2830 0 0 {name=p160 lab=VSS}
T {estimated wire loads} 0 3040 0 0 0.2 0.2 {}
C {devices/capa.sym} 0 3200 0 0 {name=CW161 m=1 value=20f device="estimated wire"}
C {devices/lab_pin.sym} 0 3170 0 0 {name=p161 lab=VL}
C {devices/lab_pin.sym} 0 3230 0 0 {name=p162 lab=VSS}
