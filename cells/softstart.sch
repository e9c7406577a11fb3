v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -200 0 0 0 {name=p900 lab=VDD}
C {devices/iopin.sym} -200 20 0 0 {name=p901 lab=VSS}
C {devices/iopin.sym} -200 40 0 0 {name=p902 lab=VREF}
C {devices/ipin.sym} -200 60 0 0 {name=p903 lab=RUN}
C {devices/opin.sym} -200 80 0 0 {name=p904 lab=REFSS}
T {run inverter} 0 -120 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=M1 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 -30 0 0 {name=p1 lab=VDD}
C {devices/lab_pin.sym} -20 0 0 0 {name=p2 lab=RUN}
C {devices/lab_pin.sym} 20 30 0 0 {name=p3 lab=RUN_B}
C {devices/lab_pin.sym} 20 0 0 0 {name=p4 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 0 160 0 0 {name=M2 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 130 0 0 {name=p5 lab=RUN_B}
C {devices/lab_pin.sym} -20 160 0 0 {name=p6 lab=RUN}
C {devices/lab_pin.sym} 20 190 0 0 {name=p7 lab=VSS}
C {devices/lab_pin.sym} 20 160 0 0 {name=p8 lab=VSS}
T {slow inverter} 300 -120 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 0 0 0 {name=M3 W=0.42 L=8 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 320 -30 0 0 {name=p9 lab=VDD}
C {devices/lab_pin.sym} 280 0 0 0 {name=p10 lab=RUN_B}
C {devices/lab_pin.sym} 320 30 0 0 {name=p11 lab=RUN_LATE}
C {devices/lab_pin.sym} 320 0 0 0 {name=p12 lab=VDD}
T {long l delays the discharge past the switch opening} 340 30 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 160 0 0 {name=M4 W=0.42 L=8 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 320 130 0 0 {name=p13 lab=RUN_LATE}
C {devices/lab_pin.sym} 280 160 0 0 {name=p14 lab=RUN_B}
C {devices/lab_pin.sym} 320 190 0 0 {name=p15 lab=VSS}
C {devices/lab_pin.sym} 320 160 0 0 {name=p16 lab=VSS}
T {discharge enable} 700 -120 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 700 0 0 0 {name=M5 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 720 -30 0 0 {name=p17 lab=VDD}
C {devices/lab_pin.sym} 680 0 0 0 {name=p18 lab=RUN}
C {devices/lab_pin.sym} 720 30 0 0 {name=p19 lab=NOR_MID}
C {devices/lab_pin.sym} 720 0 0 0 {name=p20 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 700 160 0 0 {name=M6 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 720 130 0 0 {name=p21 lab=NOR_MID}
C {devices/lab_pin.sym} 680 160 0 0 {name=p22 lab=RUN_LATE}
C {devices/lab_pin.sym} 720 190 0 0 {name=p23 lab=DISCHARGE}
C {devices/lab_pin.sym} 720 160 0 0 {name=p24 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 700 320 0 0 {name=M7 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 720 290 0 0 {name=p25 lab=DISCHARGE}
C {devices/lab_pin.sym} 680 320 0 0 {name=p26 lab=RUN}
C {devices/lab_pin.sym} 720 350 0 0 {name=p27 lab=VSS}
C {devices/lab_pin.sym} 720 320 0 0 {name=p28 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1000 320 0 0 {name=M8 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1020 290 0 0 {name=p29 lab=DISCHARGE}
C {devices/lab_pin.sym} 980 320 0 0 {name=p30 lab=RUN_LATE}
C {devices/lab_pin.sym} 1020 350 0 0 {name=p31 lab=VSS}
C {devices/lab_pin.sym} 1020 320 0 0 {name=p32 lab=VSS}
T {reference switch and rc} 1300 -120 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1300 0 0 0 {name=M9 W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1320 -30 0 0 {name=p33 lab=VREF}
C {devices/lab_pin.sym} 1280 0 0 0 {name=p34 lab=RUN_B}
C {devices/lab_pin.sym} 1320 30 0 0 {name=p35 lab=RC_TOP}
C {devices/lab_pin.sym} 1320 0 0 0 {name=p36 lab=VDD}
T {pmos because an nmos gate at vdd barely turns on at 1.2 v} 1340 30 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_xhigh_po.sym} 1700 0 0 0 {name=R1 W=0.69 L=95 model=res_xhigh_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1700 -30 0 0 {name=p37 lab=RC_TOP}
C {devices/lab_pin.sym} 1700 30 0 0 {name=p38 lab=REFSS}
C {devices/lab_pin.sym} 1680 0 0 0 {name=p39 lab=VSS}
T {300 kohm with c1 sets tau near 0.6 us} 1720 30 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2000 0 0 0 {name=C1 model=cap_mim_m3_1 W=31 L=31 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2000 -30 0 0 {name=p40 lab=REFSS}
C {devices/lab_pin.sym} 2000 30 0 0 {name=p41 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2300 0 0 0 {name=M10 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2320 -30 0 0 {name=p42 lab=REFSS}
C {devices/lab_pin.sym} 2280 0 0 0 {name=p43 lab=DISCHARGE}
C {devices/lab_pin.sym} 2320 30 0 0 {name=p44 lab=VSS}
C {devices/lab_pin.sym} 2320 0 0 0 {name=p45 lab=VSS}
