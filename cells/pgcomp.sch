v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -400 -600 0 0 {name=p1 lab=VDD}
C {devices/iopin.sym} -400 -580 0 0 {name=p2 lab=VSS}
C {devices/ipin.sym} -400 -560 0 0 {name=p3 lab=VREF}
C {devices/ipin.sym} -400 -540 0 0 {name=p4 lab=TAP96}
C {devices/ipin.sym} -400 -520 0 0 {name=p5 lab=TAP92}
C {devices/iopin.sym} -400 -500 0 0 {name=p6 lab=IBN}
C {devices/ipin.sym} -400 -480 0 0 {name=p7 lab=PD}
C {devices/opin.sym} -400 -460 0 0 {name=p8 lab=OUT}
T {bias and power-down} -100 -500 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -100 0 0 0 {name=M1 W=2 L=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} -80 -30 0 0 {name=l9 lab=IBN}
C {devices/lab_pin.sym} -120 0 0 0 {name=l10 lab=IBN}
C {devices/lab_pin.sym} -80 30 0 0 {name=l11 lab=VSS}
C {devices/lab_pin.sym} -80 0 0 0 {name=l12 lab=VSS}
T {0.25 ua in, long for mirror matching} -40 20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -100 200 0 0 {name=M2 W=0.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} -80 170 0 0 {name=l13 lab=IBN}
C {devices/lab_pin.sym} -120 200 0 0 {name=l14 lab=PD}
C {devices/lab_pin.sym} -80 230 0 0 {name=l15 lab=VSS}
C {devices/lab_pin.sym} -80 200 0 0 {name=l16 lab=VSS}
C {sky130_fd_pr/pfet_01v8_hvt.sym} -100 -300 0 0 {name=M3 W=0.5 L=0.5 nf=1 mult=1 model=pfet_01v8_hvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} -80 -330 0 0 {name=l17 lab=VDD}
C {devices/lab_pin.sym} -120 -300 0 0 {name=l18 lab=PD}
C {devices/lab_pin.sym} -80 -270 0 0 {name=l19 lab=RUN}
C {devices/lab_pin.sym} -80 -300 0 0 {name=l20 lab=VDD}
T {high threshold and long, as it leaks 50 na at ff_hot otherwise} -40 -280 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -100 -150 0 0 {name=M4 W=0.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} -80 -180 0 0 {name=l21 lab=RUN}
C {devices/lab_pin.sym} -120 -150 0 0 {name=l22 lab=PD}
C {devices/lab_pin.sym} -80 -120 0 0 {name=l23 lab=VSS}
C {devices/lab_pin.sym} -80 -150 0 0 {name=l24 lab=VSS}
T {tap select} 300 -500 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 -300 0 0 {name=M5 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 320 -330 0 0 {name=l25 lab=TAP96}
C {devices/lab_pin.sym} 280 -300 0 0 {name=l26 lab=OUT_B}
C {devices/lab_pin.sym} 320 -270 0 0 {name=l27 lab=SENSE}
C {devices/lab_pin.sym} 320 -300 0 0 {name=l28 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 300 -150 0 0 {name=M6 W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 320 -180 0 0 {name=l29 lab=TAP96}
C {devices/lab_pin.sym} 280 -150 0 0 {name=l30 lab=OUT}
C {devices/lab_pin.sym} 320 -120 0 0 {name=l31 lab=SENSE}
C {devices/lab_pin.sym} 320 -150 0 0 {name=l32 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 300 0 0 0 {name=M7 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 320 -30 0 0 {name=l33 lab=TAP92}
C {devices/lab_pin.sym} 280 0 0 0 {name=l34 lab=OUT}
C {devices/lab_pin.sym} 320 30 0 0 {name=l35 lab=SENSE}
C {devices/lab_pin.sym} 320 0 0 0 {name=l36 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 300 150 0 0 {name=M8 W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 320 120 0 0 {name=l37 lab=TAP92}
C {devices/lab_pin.sym} 280 150 0 0 {name=l38 lab=OUT_B}
C {devices/lab_pin.sym} 320 180 0 0 {name=l39 lab=SENSE}
C {devices/lab_pin.sym} 320 150 0 0 {name=l40 lab=VDD}
T {input stage} 700 -500 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 700 -300 0 0 {name=M9 W=4 L=4 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 720 -330 0 0 {name=l41 lab=VDD}
C {devices/lab_pin.sym} 680 -300 0 0 {name=l42 lab=MIRROR}
C {devices/lab_pin.sym} 720 -270 0 0 {name=l43 lab=MIRROR}
C {devices/lab_pin.sym} 720 -300 0 0 {name=l44 lab=VDD}
T {low threshold, so the pair keeps its drain headroom at 1.62 v} 760 -280 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1000 -300 0 0 {name=M10 W=4 L=4 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1020 -330 0 0 {name=l45 lab=VDD}
C {devices/lab_pin.sym} 980 -300 0 0 {name=l46 lab=MIRROR}
C {devices/lab_pin.sym} 1020 -270 0 0 {name=l47 lab=FIRST}
C {devices/lab_pin.sym} 1020 -300 0 0 {name=l48 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 700 -100 0 0 {name=M11 W=8 L=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 720 -130 0 0 {name=l49 lab=MIRROR}
C {devices/lab_pin.sym} 680 -100 0 0 {name=l50 lab=VREF}
C {devices/lab_pin.sym} 720 -70 0 0 {name=l51 lab=TAIL}
C {devices/lab_pin.sym} 720 -100 0 0 {name=l52 lab=VSS}
T {16 um2 a side for 2 mv offset sigma} 760 -80 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 -100 0 0 {name=M12 W=8 L=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1020 -130 0 0 {name=l53 lab=FIRST}
C {devices/lab_pin.sym} 980 -100 0 0 {name=l54 lab=SENSE}
C {devices/lab_pin.sym} 1020 -70 0 0 {name=l55 lab=TAIL}
C {devices/lab_pin.sym} 1020 -100 0 0 {name=l56 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 850 100 0 0 {name=M13 W=2 L=4 nf=1 mult=2 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 870 70 0 0 {name=l57 lab=TAIL}
C {devices/lab_pin.sym} 830 100 0 0 {name=l58 lab=IBN}
C {devices/lab_pin.sym} 870 130 0 0 {name=l59 lab=VSS}
C {devices/lab_pin.sym} 870 100 0 0 {name=l60 lab=VSS}
T {0.5 ua tail} 910 120 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1000 -500 0 0 {name=M14 W=0.5 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1020 -530 0 0 {name=l61 lab=VDD}
C {devices/lab_pin.sym} 980 -500 0 0 {name=l62 lab=RUN}
C {devices/lab_pin.sym} 1020 -470 0 0 {name=l63 lab=FIRST}
C {devices/lab_pin.sym} 1020 -500 0 0 {name=l64 lab=VDD}
T {gain stage} 1400 -500 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1400 -300 0 0 {name=M15 W=2 L=1 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1420 -330 0 0 {name=l65 lab=VDD}
C {devices/lab_pin.sym} 1380 -300 0 0 {name=l66 lab=FIRST}
C {devices/lab_pin.sym} 1420 -270 0 0 {name=l67 lab=SECOND}
C {devices/lab_pin.sym} 1420 -300 0 0 {name=l68 lab=VDD}
T {twice the load ratio, so it beats the sink near balance} 1460 -280 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1400 -100 0 0 {name=M16 W=2 L=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1420 -130 0 0 {name=l69 lab=SECOND}
C {devices/lab_pin.sym} 1380 -100 0 0 {name=l70 lab=IBN}
C {devices/lab_pin.sym} 1420 -70 0 0 {name=l71 lab=VSS}
C {devices/lab_pin.sym} 1420 -100 0 0 {name=l72 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1600 -100 0 0 {name=M17 W=0.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1620 -130 0 0 {name=l73 lab=SECOND}
C {devices/lab_pin.sym} 1580 -100 0 0 {name=l74 lab=PD}
C {devices/lab_pin.sym} 1620 -70 0 0 {name=l75 lab=VSS}
C {devices/lab_pin.sym} 1620 -100 0 0 {name=l76 lab=VSS}
T {output logic} 1900 -500 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1900 -300 0 0 {name=M18 W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1920 -330 0 0 {name=l77 lab=VDD}
C {devices/lab_pin.sym} 1880 -300 0 0 {name=l78 lab=SECOND}
C {devices/lab_pin.sym} 1920 -270 0 0 {name=l79 lab=FAULT}
C {devices/lab_pin.sym} 1920 -300 0 0 {name=l80 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1900 -100 0 0 {name=M19 W=0.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1920 -130 0 0 {name=l81 lab=FAULT}
C {devices/lab_pin.sym} 1880 -100 0 0 {name=l82 lab=SECOND}
C {devices/lab_pin.sym} 1920 -70 0 0 {name=l83 lab=VSS}
C {devices/lab_pin.sym} 1920 -100 0 0 {name=l84 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 2200 -400 0 0 {name=M20 W=2 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2220 -430 0 0 {name=l85 lab=VDD}
C {devices/lab_pin.sym} 2180 -400 0 0 {name=l86 lab=PD}
C {devices/lab_pin.sym} 2220 -370 0 0 {name=l87 lab=STACK}
C {devices/lab_pin.sym} 2220 -400 0 0 {name=l88 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 2200 -250 0 0 {name=M21 W=2 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2220 -280 0 0 {name=l89 lab=STACK}
C {devices/lab_pin.sym} 2180 -250 0 0 {name=l90 lab=FAULT}
C {devices/lab_pin.sym} 2220 -220 0 0 {name=l91 lab=OUT}
C {devices/lab_pin.sym} 2220 -250 0 0 {name=l92 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 2200 -50 0 0 {name=M22 W=0.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2220 -80 0 0 {name=l93 lab=OUT}
C {devices/lab_pin.sym} 2180 -50 0 0 {name=l94 lab=FAULT}
C {devices/lab_pin.sym} 2220 -20 0 0 {name=l95 lab=VSS}
C {devices/lab_pin.sym} 2220 -50 0 0 {name=l96 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2400 -50 0 0 {name=M23 W=0.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2420 -80 0 0 {name=l97 lab=OUT}
C {devices/lab_pin.sym} 2380 -50 0 0 {name=l98 lab=PD}
C {devices/lab_pin.sym} 2420 -20 0 0 {name=l99 lab=VSS}
C {devices/lab_pin.sym} 2420 -50 0 0 {name=l100 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 2600 -300 0 0 {name=M24 W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2620 -330 0 0 {name=l101 lab=VDD}
C {devices/lab_pin.sym} 2580 -300 0 0 {name=l102 lab=OUT}
C {devices/lab_pin.sym} 2620 -270 0 0 {name=l103 lab=OUT_B}
C {devices/lab_pin.sym} 2620 -300 0 0 {name=l104 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 2600 -100 0 0 {name=M25 W=0.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2620 -130 0 0 {name=l105 lab=OUT_B}
C {devices/lab_pin.sym} 2580 -100 0 0 {name=l106 lab=OUT}
C {devices/lab_pin.sym} 2620 -70 0 0 {name=l107 lab=VSS}
C {devices/lab_pin.sym} 2620 -100 0 0 {name=l108 lab=VSS}
