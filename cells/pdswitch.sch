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
C {devices/ipin.sym} -300 -320 0 0 {name=p5 lab=HOLD}
C {devices/opin.sym} -300 -300 0 0 {name=p6 lab=TOP}
T {pd and hold inverters} -300 -500 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 0 -300 0 0 {name=M1 W=1 L=0.15 nf=1 mult=1 model=pfet_01v8_hvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 -330 0 0 {name=l1 lab=VDD}
C {devices/lab_pin.sym} -20 -300 0 0 {name=l2 lab=PD}
C {devices/lab_pin.sym} 20 -270 0 0 {name=l3 lab=PD_B}
C {devices/lab_pin.sym} 20 -300 0 0 {name=l4 lab=VDD}
T {high threshold against leakage; short and wide, so that it returns the charge that the pd edge couples into pd_b before pd_b passes vdd} 60 -280 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 -150 0 0 {name=M2 W=0.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 -180 0 0 {name=l5 lab=PD_B}
C {devices/lab_pin.sym} -20 -150 0 0 {name=l6 lab=PD}
C {devices/lab_pin.sym} 20 -120 0 0 {name=l7 lab=VSS}
C {devices/lab_pin.sym} 20 -150 0 0 {name=l8 lab=VSS}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 0 0 0 0 {name=M3 W=1 L=0.15 nf=1 mult=1 model=pfet_01v8_hvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l9 lab=VDD}
C {devices/lab_pin.sym} -20 0 0 0 {name=l10 lab=HOLD}
C {devices/lab_pin.sym} 20 30 0 0 {name=l11 lab=HOLD_B}
C {devices/lab_pin.sym} 20 0 0 0 {name=l12 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 0 150 0 0 {name=M4 W=0.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 120 0 0 {name=l13 lab=HOLD_B}
C {devices/lab_pin.sym} -20 150 0 0 {name=l14 lab=HOLD}
C {devices/lab_pin.sym} 20 180 0 0 {name=l15 lab=VSS}
C {devices/lab_pin.sym} 20 150 0 0 {name=l16 lab=VSS}
T {level shifter on vout for the divider feed} 300 -500 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 300 -300 0 0 {name=M5 W=0.5 L=2 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 320 -330 0 0 {name=l17 lab=VOUT}
C {devices/lab_pin.sym} 280 -300 0 0 {name=l18 lab=TOP_OFF}
C {devices/lab_pin.sym} 320 -270 0 0 {name=l19 lab=GATE_TOP}
C {devices/lab_pin.sym} 320 -300 0 0 {name=l20 lab=VOUT}
T {long and narrow, so that the pull-down wins at 1.62 v} 360 -280 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 600 -300 0 0 {name=M6 W=0.5 L=2 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 620 -330 0 0 {name=l21 lab=VOUT}
C {devices/lab_pin.sym} 580 -300 0 0 {name=l22 lab=GATE_TOP}
C {devices/lab_pin.sym} 620 -270 0 0 {name=l23 lab=TOP_OFF}
C {devices/lab_pin.sym} 620 -300 0 0 {name=l24 lab=VOUT}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 300 -150 0 0 {name=M7 W=2 L=0.5 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 320 -180 0 0 {name=l25 lab=GATE_TOP}
C {devices/lab_pin.sym} 280 -150 0 0 {name=l26 lab=PD_B}
C {devices/lab_pin.sym} 320 -120 0 0 {name=l27 lab=VSS}
C {devices/lab_pin.sym} 320 -150 0 0 {name=l28 lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 600 -150 0 0 {name=M8 W=2 L=0.5 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 620 -180 0 0 {name=l29 lab=TOP_OFF}
C {devices/lab_pin.sym} 580 -150 0 0 {name=l30 lab=PD}
C {devices/lab_pin.sym} 620 -120 0 0 {name=l31 lab=VSS}
C {devices/lab_pin.sym} 620 -150 0 0 {name=l32 lab=VSS}
T {level shifter on vout for the tie} 300 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 300 250 0 0 {name=M9 W=0.5 L=2 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 320 220 0 0 {name=l33 lab=VOUT}
C {devices/lab_pin.sym} 280 250 0 0 {name=l34 lab=TIE_OFF}
C {devices/lab_pin.sym} 320 280 0 0 {name=l35 lab=GATE_TIE}
C {devices/lab_pin.sym} 320 250 0 0 {name=l36 lab=VOUT}
T {as above; it must still switch with vout at vdd, 1.62 v at ss_cold} 360 270 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 600 250 0 0 {name=M10 W=0.5 L=2 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 620 220 0 0 {name=l37 lab=VOUT}
C {devices/lab_pin.sym} 580 250 0 0 {name=l38 lab=GATE_TIE}
C {devices/lab_pin.sym} 620 280 0 0 {name=l39 lab=TIE_OFF}
C {devices/lab_pin.sym} 620 250 0 0 {name=l40 lab=VOUT}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 300 400 0 0 {name=M11 W=2 L=0.5 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 320 370 0 0 {name=l41 lab=GATE_TIE}
C {devices/lab_pin.sym} 280 400 0 0 {name=l42 lab=HOLD}
C {devices/lab_pin.sym} 320 430 0 0 {name=l43 lab=VSS}
C {devices/lab_pin.sym} 320 400 0 0 {name=l44 lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 600 400 0 0 {name=M12 W=2 L=0.5 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 620 370 0 0 {name=l45 lab=TIE_OFF}
C {devices/lab_pin.sym} 580 400 0 0 {name=l46 lab=HOLD_B}
C {devices/lab_pin.sym} 620 430 0 0 {name=l47 lab=VSS}
C {devices/lab_pin.sym} 620 400 0 0 {name=l48 lab=VSS}
T {divider feed} 1000 -500 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1000 -300 0 0 {name=M13 W=8 L=0.5 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1020 -330 0 0 {name=l49 lab=VOUT}
C {devices/lab_pin.sym} 980 -300 0 0 {name=l50 lab=GATE_TOP}
C {devices/lab_pin.sym} 1020 -270 0 0 {name=l51 lab=TOP}
C {devices/lab_pin.sym} 1020 -300 0 0 {name=l52 lab=VOUT}
T {about 1.2 kohm on, so 1 ua drops about 1 mv} 1060 -280 0 0 0.2 0.2 {}
T {vout tie while hold is high} 1000 -100 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1000 0 0 0 {name=M14 W=2 L=0.5 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1020 -30 0 0 {name=l53 lab=VDD}
C {devices/lab_pin.sym} 980 0 0 0 {name=l54 lab=GATE_TIE}
C {devices/lab_pin.sym} 1020 30 0 0 {name=l55 lab=VOUT}
C {devices/lab_pin.sym} 1020 0 0 0 {name=l56 lab=VOUT}
T {well on vout, as vout is above vdd in run} 1060 20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_05v0_nvt.sym} 1000 200 0 0 {name=M15 W=1 L=0.9 nf=1 mult=1 model=nfet_05v0_nvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1020 170 0 0 {name=l57 lab=VOUT}
C {devices/lab_pin.sym} 980 200 0 0 {name=l58 lab=GATE_TOP}
C {devices/lab_pin.sym} 1020 230 0 0 {name=l59 lab=VDD}
C {devices/lab_pin.sym} 1020 200 0 0 {name=l60 lab=VSS}
T {native, gated by the pd shifter, keeps vout within about 0.5 v of vdd while vdd falls in pd, below the reach of the tie} 1060 220 0 0 0.2 0.2 {}
T {edge feedthrough caps} -300 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -200 -150 0 0 {name=M16 W=4 L=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} -180 -180 0 0 {name=l61 lab=VSS}
C {devices/lab_pin.sym} -220 -150 0 0 {name=l62 lab=PD_B}
C {devices/lab_pin.sym} -180 -120 0 0 {name=l63 lab=VSS}
C {devices/lab_pin.sym} -180 -150 0 0 {name=l64 lab=VSS}
T {about 70 ff against the input edge's feedthrough, which put pd_b 60 mv past vdd} -140 -130 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -200 150 0 0 {name=M17 W=4 L=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} -180 120 0 0 {name=l65 lab=VSS}
C {devices/lab_pin.sym} -220 150 0 0 {name=l66 lab=HOLD_B}
C {devices/lab_pin.sym} -180 180 0 0 {name=l67 lab=VSS}
C {devices/lab_pin.sym} -180 150 0 0 {name=l68 lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 300 600 0 0 {name=M18 W=2 L=2 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 320 570 0 0 {name=l69 lab=VSS}
C {devices/lab_pin.sym} 280 600 0 0 {name=l70 lab=TOP_OFF}
C {devices/lab_pin.sym} 320 630 0 0 {name=l71 lab=VSS}
C {devices/lab_pin.sym} 320 600 0 0 {name=l72 lab=VSS}
T {about 10 ff, so that gate_top falling does not pull top_off below vss and, through m8, pd below vss} 360 620 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 600 600 0 0 {name=M19 W=2 L=2 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 620 570 0 0 {name=l73 lab=VSS}
C {devices/lab_pin.sym} 580 600 0 0 {name=l74 lab=TIE_OFF}
C {devices/lab_pin.sym} 620 630 0 0 {name=l75 lab=VSS}
C {devices/lab_pin.sym} 620 600 0 0 {name=l76 lab=VSS}
T {divider clamp} 1000 400 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1000 600 0 0 {name=M20 W=1 L=0.5 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1020 570 0 0 {name=l77 lab=TOP}
C {devices/lab_pin.sym} 980 600 0 0 {name=l78 lab=PD}
C {devices/lab_pin.sym} 1020 630 0 0 {name=l79 lab=VSS}
C {devices/lab_pin.sym} 1020 600 0 0 {name=l80 lab=VSS}
T {holds top at vss in pd; left open, the string's only pins are off switches and the kit resistor model then finds false operating points near -400 v} 1060 620 0 0 0.2 0.2 {}
