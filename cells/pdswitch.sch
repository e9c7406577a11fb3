v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -300 -400 0 0 {name=p1 lab=VDD}
C {devices/iopin.sym} -300 -380 0 0 {name=p2 lab=VSS}
C {devices/iopin.sym} -300 -360 0 0 {name=p3 lab=VOUT}
C {devices/ipin.sym} -300 -340 0 0 {name=p4 lab=PD}
C {devices/opin.sym} -300 -320 0 0 {name=p5 lab=TOP}
T {pd inverter} -300 -500 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 0 -300 0 0 {name=M1 W=0.5 L=0.5 nf=1 mult=1 model=pfet_01v8_hvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 -330 0 0 {name=l6 lab=VDD}
C {devices/lab_pin.sym} -20 -300 0 0 {name=l7 lab=PD}
C {devices/lab_pin.sym} 20 -270 0 0 {name=l8 lab=RUN}
C {devices/lab_pin.sym} 20 -300 0 0 {name=l9 lab=VDD}
T {high threshold and long, as it leaks 50 na at ff_hot otherwise} 60 -280 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 -150 0 0 {name=M2 W=0.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 -180 0 0 {name=l10 lab=RUN}
C {devices/lab_pin.sym} -20 -150 0 0 {name=l11 lab=PD}
C {devices/lab_pin.sym} 20 -120 0 0 {name=l12 lab=VSS}
C {devices/lab_pin.sym} 20 -150 0 0 {name=l13 lab=VSS}
T {level shifter on vout} 300 -500 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 300 -300 0 0 {name=M3 W=0.5 L=2 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 320 -330 0 0 {name=l14 lab=VOUT}
C {devices/lab_pin.sym} 280 -300 0 0 {name=l15 lab=GATE_TOP}
C {devices/lab_pin.sym} 320 -270 0 0 {name=l16 lab=GATE_TIE}
C {devices/lab_pin.sym} 320 -300 0 0 {name=l17 lab=VOUT}
T {long and narrow, so that the pull-down wins at 1.62 v} 360 -280 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 600 -300 0 0 {name=M4 W=0.5 L=2 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 620 -330 0 0 {name=l18 lab=VOUT}
C {devices/lab_pin.sym} 580 -300 0 0 {name=l19 lab=GATE_TIE}
C {devices/lab_pin.sym} 620 -270 0 0 {name=l20 lab=GATE_TOP}
C {devices/lab_pin.sym} 620 -300 0 0 {name=l21 lab=VOUT}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 300 -150 0 0 {name=M5 W=2 L=0.5 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 320 -180 0 0 {name=l22 lab=GATE_TIE}
C {devices/lab_pin.sym} 280 -150 0 0 {name=l23 lab=PD}
C {devices/lab_pin.sym} 320 -120 0 0 {name=l24 lab=VSS}
C {devices/lab_pin.sym} 320 -150 0 0 {name=l25 lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 600 -150 0 0 {name=M6 W=2 L=0.5 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 620 -180 0 0 {name=l26 lab=GATE_TOP}
C {devices/lab_pin.sym} 580 -150 0 0 {name=l27 lab=RUN}
C {devices/lab_pin.sym} 620 -120 0 0 {name=l28 lab=VSS}
C {devices/lab_pin.sym} 620 -150 0 0 {name=l29 lab=VSS}
T {divider feed} 1000 -500 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1000 -300 0 0 {name=M7 W=8 L=0.5 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1020 -330 0 0 {name=l30 lab=VOUT}
C {devices/lab_pin.sym} 980 -300 0 0 {name=l31 lab=GATE_TOP}
C {devices/lab_pin.sym} 1020 -270 0 0 {name=l32 lab=TOP}
C {devices/lab_pin.sym} 1020 -300 0 0 {name=l33 lab=VOUT}
T {about 1.2 kohm on, so 1 ua drops about 1 mv} 1060 -280 0 0 0.2 0.2 {}
T {vout tie in pd} 1000 -100 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1000 0 0 0 {name=M8 W=2 L=0.5 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1020 -30 0 0 {name=l34 lab=VDD}
C {devices/lab_pin.sym} 980 0 0 0 {name=l35 lab=GATE_TIE}
C {devices/lab_pin.sym} 1020 30 0 0 {name=l36 lab=VOUT}
C {devices/lab_pin.sym} 1020 0 0 0 {name=l37 lab=VOUT}
T {well on vout, as vout is above vdd in run} 1060 20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_05v0_nvt.sym} 1000 200 0 0 {name=M9 W=1 L=0.9 nf=1 mult=1 model=nfet_05v0_nvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1020 170 0 0 {name=l38 lab=VOUT}
C {devices/lab_pin.sym} 980 200 0 0 {name=l39 lab=GATE_TOP}
C {devices/lab_pin.sym} 1020 230 0 0 {name=l40 lab=VDD}
C {devices/lab_pin.sym} 1020 200 0 0 {name=l41 lab=VSS}
T {native, pulls vout down to within about 0.2 v of vdd while vdd falls in pd, below the reach of m8} 1060 220 0 0 0.2 0.2 {}
