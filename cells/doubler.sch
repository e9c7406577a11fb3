v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -400 40 0 0 {name=p1001 lab=VREG}
C {devices/iopin.sym} -400 80 0 0 {name=p1002 lab=VOUT}
C {devices/ipin.sym} -400 120 0 0 {name=p1003 lab=BP1}
C {devices/ipin.sym} -400 160 0 0 {name=p1004 lab=BP2}
C {devices/iopin.sym} -400 200 0 0 {name=p1005 lab=VDD}
C {devices/iopin.sym} -400 240 0 0 {name=p1006 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=MN1 W=2 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 -30 0 0 {name=p1 lab=N1}
C {devices/lab_pin.sym} -20 0 0 0 {name=p2 lab=N2}
C {devices/lab_pin.sym} 20 30 0 0 {name=p3 lab=VREG}
C {devices/lab_pin.sym} 20 0 0 0 {name=p4 lab=VREG}
T {2 um nmos, 5 um pmos: switch rc with cfly near 6 ns, well inside the 50 ns half period} 60 20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 0 0 0 {name=MN2 W=2 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 320 -30 0 0 {name=p5 lab=N2}
C {devices/lab_pin.sym} 280 0 0 0 {name=p6 lab=N1}
C {devices/lab_pin.sym} 320 30 0 0 {name=p7 lab=VREG}
C {devices/lab_pin.sym} 320 0 0 0 {name=p8 lab=VREG}
C {sky130_fd_pr/pfet_01v8.sym} 0 300 0 0 {name=MP1 W=5 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 330 0 0 {name=p9 lab=N1}
C {devices/lab_pin.sym} -20 300 0 0 {name=p10 lab=N2}
C {devices/lab_pin.sym} 20 270 0 0 {name=p11 lab=VOUT}
C {devices/lab_pin.sym} 20 300 0 0 {name=p12 lab=VOUT}
C {sky130_fd_pr/pfet_01v8.sym} 300 300 0 0 {name=MP2 W=5 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 320 330 0 0 {name=p13 lab=N2}
C {devices/lab_pin.sym} 280 300 0 0 {name=p14 lab=N1}
C {devices/lab_pin.sym} 320 270 0 0 {name=p15 lab=VOUT}
C {devices/lab_pin.sym} 320 300 0 0 {name=p16 lab=VOUT}
C {sky130_fd_pr/cap_mim_m3_1.sym} 700 0 0 0 {name=C1 model=cap_mim_m3_1 W=28 L=28 MF=4 spiceprefix=X}
C {devices/lab_pin.sym} 700 -30 0 0 {name=p17 lab=N1}
C {devices/lab_pin.sym} 700 30 0 0 {name=p18 lab=BP1}
T {4 x 28 um square, 6.3 pf each: 1/(2 f cfly) = 7.9 kohm} 740 20 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 900 0 0 0 {name=C2 model=cap_mim_m3_1 W=28 L=28 MF=4 spiceprefix=X}
C {devices/lab_pin.sym} 900 -30 0 0 {name=p19 lab=N2}
C {devices/lab_pin.sym} 900 30 0 0 {name=p20 lab=BP2}
T {nmos in deep n-well: p-well on vreg, deep n-well tied to vdd} 700 260 0 0 0.2 0.2 {}
T {the kit well diodes are left out, as their series resistance stalls the simulator} 700 290 0 0 0.2 0.2 {}
