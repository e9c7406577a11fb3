v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -200 0 0 0 {name=p900 lab=VDD}
C {devices/iopin.sym} -200 20 0 0 {name=p901 lab=VSS}
C {devices/iopin.sym} -200 40 0 0 {name=p902 lab=VL}
C {devices/ipin.sym} -200 60 0 0 {name=p903 lab=IN}
C {devices/opin.sym} -200 80 0 0 {name=p904 lab=OUT}
T {both phases on vl} 0 -160 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 0 0 0 {name=M1 W=1 L=0.5 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 -30 0 0 {name=p0 lab=VL}
C {devices/lab_pin.sym} -20 0 0 0 {name=p1 lab=IN}
C {devices/lab_pin.sym} 20 30 0 0 {name=p2 lab=IN_B}
C {devices/lab_pin.sym} 20 0 0 0 {name=p3 lab=VL}
T {buffers the kit cell from the pull-down's kick} 40 30 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 300 0 0 0 {name=M2 W=0.42 L=0.5 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 320 -30 0 0 {name=p4 lab=IN_B}
C {devices/lab_pin.sym} 280 0 0 0 {name=p5 lab=IN}
C {devices/lab_pin.sym} 320 30 0 0 {name=p6 lab=VSS}
C {devices/lab_pin.sym} 320 0 0 0 {name=p7 lab=VSS}
T {minimum thick device} 340 30 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 600 0 0 0 {name=M3 W=1 L=0.5 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 620 -30 0 0 {name=p8 lab=VL}
C {devices/lab_pin.sym} 580 0 0 0 {name=p9 lab=IN_B}
C {devices/lab_pin.sym} 620 30 0 0 {name=p10 lab=IN_D}
C {devices/lab_pin.sym} 620 0 0 0 {name=p11 lab=VL}
T {second phase, same drive as m1} 640 30 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 900 0 0 0 {name=M4 W=0.42 L=0.5 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 920 -30 0 0 {name=p12 lab=IN_D}
C {devices/lab_pin.sym} 880 0 0 0 {name=p13 lab=IN_B}
C {devices/lab_pin.sym} 920 30 0 0 {name=p14 lab=VSS}
C {devices/lab_pin.sym} 920 0 0 0 {name=p15 lab=VSS}
T {minimum thick device} 940 30 0 0 0.2 0.2 {}
T {cross-coupled on vdd} 0 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 400 0 0 {name=M5 W=1 L=0.5 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 370 0 0 {name=p16 lab=LEFT}
C {devices/lab_pin.sym} -20 400 0 0 {name=p17 lab=IN_D}
C {devices/lab_pin.sym} 20 430 0 0 {name=p18 lab=VSS}
C {devices/lab_pin.sym} 20 400 0 0 {name=p19 lab=VSS}
T {wins against m7 with vl at 1.28 v, ss_cold} 40 430 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 300 400 0 0 {name=M6 W=1 L=0.5 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 320 370 0 0 {name=p20 lab=RIGHT}
C {devices/lab_pin.sym} 280 400 0 0 {name=p21 lab=IN_B}
C {devices/lab_pin.sym} 320 430 0 0 {name=p22 lab=VSS}
C {devices/lab_pin.sym} 320 400 0 0 {name=p23 lab=VSS}
T {matches m5} 340 430 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 600 400 0 0 {name=M7 W=0.42 L=1 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 620 370 0 0 {name=p24 lab=VDD}
C {devices/lab_pin.sym} 580 400 0 0 {name=p25 lab=RIGHT}
C {devices/lab_pin.sym} 620 430 0 0 {name=p26 lab=LEFT}
C {devices/lab_pin.sym} 620 400 0 0 {name=p27 lab=VDD}
T {long l so the pull-downs win} 640 430 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 900 400 0 0 {name=M8 W=0.42 L=1 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 920 370 0 0 {name=p28 lab=VDD}
C {devices/lab_pin.sym} 880 400 0 0 {name=p29 lab=LEFT}
C {devices/lab_pin.sym} 920 430 0 0 {name=p30 lab=RIGHT}
C {devices/lab_pin.sym} 920 400 0 0 {name=p31 lab=VDD}
T {matches m7} 940 430 0 0 0.2 0.2 {}
T {output on vdd} 0 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 800 0 0 {name=M9 W=1 L=0.5 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 770 0 0 {name=p32 lab=VDD}
C {devices/lab_pin.sym} -20 800 0 0 {name=p33 lab=LEFT}
C {devices/lab_pin.sym} 20 830 0 0 {name=p34 lab=OUT}
C {devices/lab_pin.sym} 20 800 0 0 {name=p35 lab=VDD}
T {thick oxide because left is kicked below vss} 40 830 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 300 800 0 0 {name=M10 W=0.42 L=0.5 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 320 770 0 0 {name=p36 lab=OUT}
C {devices/lab_pin.sym} 280 800 0 0 {name=p37 lab=LEFT}
C {devices/lab_pin.sym} 320 830 0 0 {name=p38 lab=VSS}
C {devices/lab_pin.sym} 320 800 0 0 {name=p39 lab=VSS}
T {thick oxide, gate kicked below vss} 340 830 0 0 0.2 0.2 {}
T {estimated wire loads} 0 1040 0 0 0.2 0.2 {}
C {devices/capa.sym} 0 1200 0 0 {name=CW40 m=1 value=1.5f device="estimated wire"}
C {devices/lab_pin.sym} 0 1170 0 0 {name=p40 lab=IN_B}
C {devices/lab_pin.sym} 0 1230 0 0 {name=p41 lab=VSS}
C {devices/capa.sym} 300 1200 0 0 {name=CW42 m=1 value=1.5f device="estimated wire"}
C {devices/lab_pin.sym} 300 1170 0 0 {name=p42 lab=IN_D}
C {devices/lab_pin.sym} 300 1230 0 0 {name=p43 lab=VSS}
C {devices/capa.sym} 600 1200 0 0 {name=CW44 m=1 value=1.5f device="estimated wire"}
C {devices/lab_pin.sym} 600 1170 0 0 {name=p44 lab=LEFT}
C {devices/lab_pin.sym} 600 1230 0 0 {name=p45 lab=VSS}
C {devices/capa.sym} 900 1200 0 0 {name=CW46 m=1 value=1.5f device="estimated wire"}
C {devices/lab_pin.sym} 900 1170 0 0 {name=p46 lab=RIGHT}
C {devices/lab_pin.sym} 900 1230 0 0 {name=p47 lab=VSS}
C {devices/capa.sym} 1200 1200 0 0 {name=CW48 m=1 value=1.5f device="estimated wire"}
C {devices/lab_pin.sym} 1200 1170 0 0 {name=p48 lab=OUT}
C {devices/lab_pin.sym} 1200 1230 0 0 {name=p49 lab=VSS}
