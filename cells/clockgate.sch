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
C {devices/opin.sym} -200 100 0 0 {name=p905 lab=OUT}
T {clock stopped by pd on vdd} 0 -160 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 0 0 0 {name=M1 W=1 L=0.5 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 -30 0 0 {name=p0 lab=VDD}
C {devices/lab_pin.sym} -20 0 0 0 {name=p1 lab=PD}
C {devices/lab_pin.sym} 20 30 0 0 {name=p2 lab=STACK}
C {devices/lab_pin.sym} 20 0 0 0 {name=p3 lab=VDD}
T {pd nearest vdd, so the clock moves no charge from vdd in power-down} 40 30 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 300 0 0 0 {name=M2 W=1 L=0.5 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 320 -30 0 0 {name=p4 lab=STACK}
C {devices/lab_pin.sym} 280 0 0 0 {name=p5 lab=CLK}
C {devices/lab_pin.sym} 320 30 0 0 {name=p6 lab=CLOCK_B}
C {devices/lab_pin.sym} 320 0 0 0 {name=p7 lab=VDD}
T {matches m1} 340 30 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 600 0 0 0 {name=M3 W=0.42 L=0.5 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 620 -30 0 0 {name=p8 lab=CLOCK_B}
C {devices/lab_pin.sym} 580 0 0 0 {name=p9 lab=CLK}
C {devices/lab_pin.sym} 620 30 0 0 {name=p10 lab=VSS}
C {devices/lab_pin.sym} 620 0 0 0 {name=p11 lab=VSS}
T {thick oxide throughout the vdd domain} 640 30 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 900 0 0 0 {name=M4 W=0.42 L=0.5 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 920 -30 0 0 {name=p12 lab=CLOCK_B}
C {devices/lab_pin.sym} 880 0 0 0 {name=p13 lab=PD}
C {devices/lab_pin.sym} 920 30 0 0 {name=p14 lab=VSS}
C {devices/lab_pin.sym} 920 0 0 0 {name=p15 lab=VSS}
T {holds clock_b low in power-down} 940 30 0 0 0.2 0.2 {}
T {down to vl, inverting once} 0 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 400 0 0 {name=M5 W=1 L=0.5 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 370 0 0 {name=p16 lab=VL}
C {devices/lab_pin.sym} -20 400 0 0 {name=p17 lab=CLOCK_B}
C {devices/lab_pin.sym} 20 430 0 0 {name=p18 lab=STAGE1}
C {devices/lab_pin.sym} 20 400 0 0 {name=p19 lab=VL}
T {thick oxide because the gate reaches vdd} 40 430 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 300 400 0 0 {name=M6 W=0.42 L=0.5 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 320 370 0 0 {name=p20 lab=STAGE1}
C {devices/lab_pin.sym} 280 400 0 0 {name=p21 lab=CLOCK_B}
C {devices/lab_pin.sym} 320 430 0 0 {name=p22 lab=VSS}
C {devices/lab_pin.sym} 320 400 0 0 {name=p23 lab=VSS}
T {minimum thick device, gate at vdd level} 340 430 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 600 400 0 0 {name=M7 W=1 L=0.5 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 620 370 0 0 {name=p24 lab=VL}
C {devices/lab_pin.sym} 580 400 0 0 {name=p25 lab=STAGE1}
C {devices/lab_pin.sym} 620 430 0 0 {name=p26 lab=STAGE2}
C {devices/lab_pin.sym} 620 400 0 0 {name=p27 lab=VL}
T {thick oxide because stage1 is kicked past a rail} 640 430 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 900 400 0 0 {name=M8 W=0.42 L=0.5 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 920 370 0 0 {name=p28 lab=STAGE2}
C {devices/lab_pin.sym} 880 400 0 0 {name=p29 lab=STAGE1}
C {devices/lab_pin.sym} 920 430 0 0 {name=p30 lab=VSS}
C {devices/lab_pin.sym} 920 400 0 0 {name=p31 lab=VSS}
T {minimum thick device} 940 430 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1200 400 0 0 {name=M9 W=1 L=0.5 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1220 370 0 0 {name=p32 lab=VL}
C {devices/lab_pin.sym} 1180 400 0 0 {name=p33 lab=STAGE2}
C {devices/lab_pin.sym} 1220 430 0 0 {name=p34 lab=OUT}
C {devices/lab_pin.sym} 1220 400 0 0 {name=p35 lab=VL}
T {out is high in power-down} 1240 430 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1500 400 0 0 {name=M10 W=0.42 L=0.5 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1520 370 0 0 {name=p36 lab=OUT}
C {devices/lab_pin.sym} 1480 400 0 0 {name=p37 lab=STAGE2}
C {devices/lab_pin.sym} 1520 430 0 0 {name=p38 lab=VSS}
C {devices/lab_pin.sym} 1520 400 0 0 {name=p39 lab=VSS}
T {drives the clock inverter of ctrl} 1540 430 0 0 0.2 0.2 {}
T {estimated wire loads} 0 640 0 0 0.2 0.2 {}
C {devices/capa.sym} 0 800 0 0 {name=CW40 m=1 value=1.5f device="estimated wire"}
C {devices/lab_pin.sym} 0 770 0 0 {name=p40 lab=CLOCK_B}
C {devices/lab_pin.sym} 0 830 0 0 {name=p41 lab=VSS}
C {devices/capa.sym} 300 800 0 0 {name=CW42 m=1 value=1.5f device="estimated wire"}
C {devices/lab_pin.sym} 300 770 0 0 {name=p42 lab=STAGE1}
C {devices/lab_pin.sym} 300 830 0 0 {name=p43 lab=VSS}
C {devices/capa.sym} 600 800 0 0 {name=CW44 m=1 value=1.5f device="estimated wire"}
C {devices/lab_pin.sym} 600 770 0 0 {name=p44 lab=STAGE2}
C {devices/lab_pin.sym} 600 830 0 0 {name=p45 lab=VSS}
C {devices/capa.sym} 900 800 0 0 {name=CW46 m=1 value=1.5f device="estimated wire"}
C {devices/lab_pin.sym} 900 770 0 0 {name=p46 lab=OUT}
C {devices/lab_pin.sym} 900 830 0 0 {name=p47 lab=VSS}
