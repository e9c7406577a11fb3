v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -400 40 0 0 {name=p1001 lab=VDD}
C {devices/ipin.sym} -400 80 0 0 {name=p1002 lab=NG}
C {devices/iopin.sym} -400 120 0 0 {name=p1003 lab=VREG}
C {devices/iopin.sym} -400 160 0 0 {name=p1004 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=MP W=8 L=0.15 nf=2 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 30 0 0 {name=p1 lab=VREG}
C {devices/lab_pin.sym} -20 0 0 0 {name=p2 lab=NG}
C {devices/lab_pin.sym} 20 -30 0 0 {name=p3 lab=VDD}
C {devices/lab_pin.sym} 20 0 0 0 {name=p4 lab=VDD}
T {8 um: 0.17 v dropout at 250 ua, ss_cold} 60 20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 0 0 0 {name=MC W=10 L=10 nf=1 mult=6 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 320 -30 0 0 {name=p5 lab=VSS}
C {devices/lab_pin.sym} 280 0 0 0 {name=p6 lab=VREG}
C {devices/lab_pin.sym} 320 30 0 0 {name=p7 lab=VSS}
C {devices/lab_pin.sym} 320 0 0 0 {name=p8 lab=VSS}
T {600 um2 of gate, about 5 pf on vreg (never above vdd)} 360 20 0 0 0.2 0.2 {}
