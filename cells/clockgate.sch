v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -200 0 0 0 {name=p900 lab=VDD}
C {devices/iopin.sym} -200 20 0 0 {name=p901 lab=VSS}
C {devices/iopin.sym} -200 40 0 0 {name=p902 lab=VL}
C {devices/ipin.sym} -200 60 0 0 {name=p903 lab=CLK}
C {devices/ipin.sym} -200 80 0 0 {name=p904 lab=PD}
C {devices/ipin.sym} -200 100 0 0 {name=p905 lab=BIAS_OK}
C {devices/ipin.sym} -200 120 0 0 {name=p906 lab=VL_OK}
C {devices/opin.sym} -200 140 0 0 {name=p907 lab=OUT}
C {devices/opin.sym} -200 160 0 0 {name=p908 lab=ENABLE}
T {enable once the bias and vl are up} 0 -560 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 -400 0 0 {name=M11 W=0.42 L=0.5 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 -430 0 0 {name=p0 lab=VDD}
C {devices/lab_pin.sym} -20 -400 0 0 {name=p1 lab=BIAS_OK}
C {devices/lab_pin.sym} 20 -370 0 0 {name=p2 lab=OK_B}
C {devices/lab_pin.sym} 20 -400 0 0 {name=p3 lab=VDD}
T {thick oxide throughout the vdd domain, static node} 40 -370 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 300 -400 0 0 {name=M15 W=0.42 L=0.5 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 320 -430 0 0 {name=p4 lab=VDD}
C {devices/lab_pin.sym} 280 -400 0 0 {name=p5 lab=VL_OK}
C {devices/lab_pin.sym} 320 -370 0 0 {name=p6 lab=OK_B}
C {devices/lab_pin.sym} 320 -400 0 0 {name=p7 lab=VDD}
T {matches m11} 340 -370 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 600 -400 0 0 {name=M12 W=0.84 L=0.5 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 620 -430 0 0 {name=p8 lab=OK_B}
C {devices/lab_pin.sym} 580 -400 0 0 {name=p9 lab=BIAS_OK}
C {devices/lab_pin.sym} 620 -370 0 0 {name=p10 lab=OK_STACK}
C {devices/lab_pin.sym} 620 -400 0 0 {name=p11 lab=VSS}
T {twice the width for the stack} 640 -370 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 900 -400 0 0 {name=M16 W=0.84 L=0.5 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 920 -430 0 0 {name=p12 lab=OK_STACK}
C {devices/lab_pin.sym} 880 -400 0 0 {name=p13 lab=VL_OK}
C {devices/lab_pin.sym} 920 -370 0 0 {name=p14 lab=VSS}
C {devices/lab_pin.sym} 920 -400 0 0 {name=p15 lab=VSS}
T {matches m12} 940 -370 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1200 -400 0 0 {name=M17 W=0.42 L=0.5 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1220 -430 0 0 {name=p16 lab=VDD}
C {devices/lab_pin.sym} 1180 -400 0 0 {name=p17 lab=OK_B}
C {devices/lab_pin.sym} 1220 -370 0 0 {name=p18 lab=ENABLE}
C {devices/lab_pin.sym} 1220 -400 0 0 {name=p19 lab=VDD}
T {drives the bias_ok down-shifter} 1240 -370 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1500 -400 0 0 {name=M18 W=0.42 L=0.5 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1520 -430 0 0 {name=p20 lab=ENABLE}
C {devices/lab_pin.sym} 1480 -400 0 0 {name=p21 lab=OK_B}
C {devices/lab_pin.sym} 1520 -370 0 0 {name=p22 lab=VSS}
C {devices/lab_pin.sym} 1520 -400 0 0 {name=p23 lab=VSS}
T {minimum thick device} 1540 -370 0 0 0.2 0.2 {}
T {clock stopped by pd, or until the enable, on vdd} 0 -160 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 0 0 0 {name=M1 W=1 L=0.5 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 -30 0 0 {name=p24 lab=VDD}
C {devices/lab_pin.sym} -20 0 0 0 {name=p25 lab=PD}
C {devices/lab_pin.sym} 20 30 0 0 {name=p26 lab=STACK}
C {devices/lab_pin.sym} 20 0 0 0 {name=p27 lab=VDD}
T {pd nearest vdd, so the clock moves no charge from vdd in power-down} 40 30 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 300 0 0 0 {name=M13 W=1 L=0.5 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 320 -30 0 0 {name=p28 lab=STACK}
C {devices/lab_pin.sym} 280 0 0 0 {name=p29 lab=OK_B}
C {devices/lab_pin.sym} 320 30 0 0 {name=p30 lab=STACK_OK}
C {devices/lab_pin.sym} 320 0 0 0 {name=p31 lab=VDD}
T {matches m1} 340 30 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 600 0 0 0 {name=M2 W=1 L=0.5 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 620 -30 0 0 {name=p32 lab=STACK_OK}
C {devices/lab_pin.sym} 580 0 0 0 {name=p33 lab=CLK}
C {devices/lab_pin.sym} 620 30 0 0 {name=p34 lab=CLOCK_B}
C {devices/lab_pin.sym} 620 0 0 0 {name=p35 lab=VDD}
T {matches m1} 640 30 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 900 0 0 0 {name=M3 W=0.42 L=0.5 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 920 -30 0 0 {name=p36 lab=CLOCK_B}
C {devices/lab_pin.sym} 880 0 0 0 {name=p37 lab=CLK}
C {devices/lab_pin.sym} 920 30 0 0 {name=p38 lab=VSS}
C {devices/lab_pin.sym} 920 0 0 0 {name=p39 lab=VSS}
T {thick oxide throughout the vdd domain} 940 30 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1200 0 0 0 {name=M4 W=0.42 L=0.5 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1220 -30 0 0 {name=p40 lab=CLOCK_B}
C {devices/lab_pin.sym} 1180 0 0 0 {name=p41 lab=PD}
C {devices/lab_pin.sym} 1220 30 0 0 {name=p42 lab=VSS}
C {devices/lab_pin.sym} 1220 0 0 0 {name=p43 lab=VSS}
T {holds clock_b low in power-down} 1240 30 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1500 0 0 0 {name=M14 W=0.42 L=0.5 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1520 -30 0 0 {name=p44 lab=CLOCK_B}
C {devices/lab_pin.sym} 1480 0 0 0 {name=p45 lab=OK_B}
C {devices/lab_pin.sym} 1520 30 0 0 {name=p46 lab=VSS}
C {devices/lab_pin.sym} 1520 0 0 0 {name=p47 lab=VSS}
T {holds clock_b low until the bias and vl are up} 1540 30 0 0 0.2 0.2 {}
T {down to vl, inverting once} 0 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 400 0 0 {name=M5 W=1 L=0.5 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 370 0 0 {name=p48 lab=VL}
C {devices/lab_pin.sym} -20 400 0 0 {name=p49 lab=CLOCK_B}
C {devices/lab_pin.sym} 20 430 0 0 {name=p50 lab=STAGE1}
C {devices/lab_pin.sym} 20 400 0 0 {name=p51 lab=VL}
T {thick oxide because the gate reaches vdd} 40 430 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 300 400 0 0 {name=M6 W=0.42 L=0.5 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 320 370 0 0 {name=p52 lab=STAGE1}
C {devices/lab_pin.sym} 280 400 0 0 {name=p53 lab=CLOCK_B}
C {devices/lab_pin.sym} 320 430 0 0 {name=p54 lab=VSS}
C {devices/lab_pin.sym} 320 400 0 0 {name=p55 lab=VSS}
T {minimum thick device, gate at vdd level} 340 430 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 600 400 0 0 {name=M7 W=1 L=0.5 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 620 370 0 0 {name=p56 lab=VL}
C {devices/lab_pin.sym} 580 400 0 0 {name=p57 lab=STAGE1}
C {devices/lab_pin.sym} 620 430 0 0 {name=p58 lab=STAGE2}
C {devices/lab_pin.sym} 620 400 0 0 {name=p59 lab=VL}
T {thick oxide because stage1 is kicked past a rail} 640 430 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 900 400 0 0 {name=M8 W=0.42 L=0.5 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 920 370 0 0 {name=p60 lab=STAGE2}
C {devices/lab_pin.sym} 880 400 0 0 {name=p61 lab=STAGE1}
C {devices/lab_pin.sym} 920 430 0 0 {name=p62 lab=VSS}
C {devices/lab_pin.sym} 920 400 0 0 {name=p63 lab=VSS}
T {minimum thick device} 940 430 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1200 400 0 0 {name=M9 W=1 L=0.5 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1220 370 0 0 {name=p64 lab=VL}
C {devices/lab_pin.sym} 1180 400 0 0 {name=p65 lab=STAGE2}
C {devices/lab_pin.sym} 1220 430 0 0 {name=p66 lab=OUT}
C {devices/lab_pin.sym} 1220 400 0 0 {name=p67 lab=VL}
T {out is high in power-down} 1240 430 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1500 400 0 0 {name=M10 W=0.42 L=0.5 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1520 370 0 0 {name=p68 lab=OUT}
C {devices/lab_pin.sym} 1480 400 0 0 {name=p69 lab=STAGE2}
C {devices/lab_pin.sym} 1520 430 0 0 {name=p70 lab=VSS}
C {devices/lab_pin.sym} 1520 400 0 0 {name=p71 lab=VSS}
T {drives the clock inverter of ctrl} 1540 430 0 0 0.2 0.2 {}
T {estimated wire loads} 0 640 0 0 0.2 0.2 {}
C {devices/capa.sym} 0 800 0 0 {name=CW72 m=1 value=1.5f device="estimated wire"}
C {devices/lab_pin.sym} 0 770 0 0 {name=p72 lab=CLOCK_B}
C {devices/lab_pin.sym} 0 830 0 0 {name=p73 lab=VSS}
C {devices/capa.sym} 300 800 0 0 {name=CW74 m=1 value=1.5f device="estimated wire"}
C {devices/lab_pin.sym} 300 770 0 0 {name=p74 lab=STAGE1}
C {devices/lab_pin.sym} 300 830 0 0 {name=p75 lab=VSS}
C {devices/capa.sym} 600 800 0 0 {name=CW76 m=1 value=1.5f device="estimated wire"}
C {devices/lab_pin.sym} 600 770 0 0 {name=p76 lab=STAGE2}
C {devices/lab_pin.sym} 600 830 0 0 {name=p77 lab=VSS}
C {devices/capa.sym} 900 800 0 0 {name=CW78 m=1 value=1.5f device="estimated wire"}
C {devices/lab_pin.sym} 900 770 0 0 {name=p78 lab=OUT}
C {devices/lab_pin.sym} 900 830 0 0 {name=p79 lab=VSS}
C {devices/capa.sym} 1200 800 0 0 {name=CW80 m=1 value=1.5f device="estimated wire"}
C {devices/lab_pin.sym} 1200 770 0 0 {name=p80 lab=OK_B}
C {devices/lab_pin.sym} 1200 830 0 0 {name=p81 lab=VSS}
C {devices/capa.sym} 1500 800 0 0 {name=CW82 m=1 value=1.5f device="estimated wire"}
C {devices/lab_pin.sym} 1500 770 0 0 {name=p82 lab=ENABLE}
C {devices/lab_pin.sym} 1500 830 0 0 {name=p83 lab=VSS}
