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
T {input stage on vl, gate at vdd level} 0 -160 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 0 0 0 {name=M1 W=1 L=0.5 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 -30 0 0 {name=p0 lab=VL}
C {devices/lab_pin.sym} -20 0 0 0 {name=p1 lab=IN}
C {devices/lab_pin.sym} 20 30 0 0 {name=p2 lab=IN_B}
C {devices/lab_pin.sym} 20 0 0 0 {name=p3 lab=VL}
T {thick oxide because the gate reaches vdd} 40 30 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 300 0 0 0 {name=M2 W=0.42 L=0.5 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 320 -30 0 0 {name=p4 lab=IN_B}
C {devices/lab_pin.sym} 280 0 0 0 {name=p5 lab=IN}
C {devices/lab_pin.sym} 320 30 0 0 {name=p6 lab=VSS}
C {devices/lab_pin.sym} 320 0 0 0 {name=p7 lab=VSS}
T {thick oxide because its drain is kicked past a rail} 340 30 0 0 0.2 0.2 {}
T {restoring stage on vl} 0 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 400 0 0 {name=M3 W=1 L=0.5 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 370 0 0 {name=p8 lab=VL}
C {devices/lab_pin.sym} -20 400 0 0 {name=p9 lab=IN_B}
C {devices/lab_pin.sym} 20 430 0 0 {name=p10 lab=OUT}
C {devices/lab_pin.sym} 20 400 0 0 {name=p11 lab=VL}
T {thick oxide because in_b is kicked past a rail} 40 430 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 300 400 0 0 {name=M4 W=0.42 L=0.5 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 320 370 0 0 {name=p12 lab=OUT}
C {devices/lab_pin.sym} 280 400 0 0 {name=p13 lab=IN_B}
C {devices/lab_pin.sym} 320 430 0 0 {name=p14 lab=VSS}
C {devices/lab_pin.sym} 320 400 0 0 {name=p15 lab=VSS}
T {minimum thick device, one gate load} 340 430 0 0 0.2 0.2 {}
T {estimated wire loads} 0 640 0 0 0.2 0.2 {}
C {devices/capa.sym} 0 800 0 0 {name=CW16 m=1 value=1.5f device="estimated wire"}
C {devices/lab_pin.sym} 0 770 0 0 {name=p16 lab=IN_B}
C {devices/lab_pin.sym} 0 830 0 0 {name=p17 lab=VSS}
C {devices/capa.sym} 300 800 0 0 {name=CW18 m=1 value=1.5f device="estimated wire"}
C {devices/lab_pin.sym} 300 770 0 0 {name=p18 lab=OUT}
C {devices/lab_pin.sym} 300 830 0 0 {name=p19 lab=VSS}
