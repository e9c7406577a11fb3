v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -400 -1000 0 0 {name=p1 lab=TOP}
C {devices/iopin.sym} -400 -980 0 0 {name=p2 lab=VSS}
C {devices/iopin.sym} -400 -960 0 0 {name=p3 lab=VDD}
C {devices/ipin.sym} -400 -940 0 0 {name=p4 lab=TRIM0}
C {devices/ipin.sym} -400 -920 0 0 {name=p5 lab=TRIM1}
C {devices/ipin.sym} -400 -900 0 0 {name=p6 lab=TRIM2}
C {devices/ipin.sym} -400 -880 0 0 {name=p7 lab=TRIM3}
C {devices/opin.sym} -400 -860 0 0 {name=p8 lab=FB}
C {devices/opin.sym} -400 -840 0 0 {name=p9 lab=TAP96}
C {devices/opin.sym} -400 -820 0 0 {name=p10 lab=TAP92}
T {string, 2.5 mohm} 0 -120 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_xhigh_po.sym} 0 0 0 0 {name=R19 W=0.35 L=162.345 model=res_xhigh_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 -30 0 0 {name=l1 lab=TOP}
C {devices/lab_pin.sym} 0 30 0 0 {name=l2 lab=S92}
C {devices/lab_pin.sym} -20 0 0 0 {name=l3 lab=VSS}
T {0.478 of top} 40 0 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_xhigh_po.sym} 0 80 0 0 {name=R18 W=0.35 L=5.975 model=res_xhigh_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 50 0 0 {name=l4 lab=S92}
C {devices/lab_pin.sym} 0 110 0 0 {name=l5 lab=T0}
C {devices/lab_pin.sym} -20 80 0 0 {name=l6 lab=VSS}
T {up to the 92% tap} 40 80 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_xhigh_po.sym} 0 160 0 0 {name=R17 W=2.0 L=7.630 model=res_xhigh_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 130 0 0 {name=l7 lab=T0}
C {devices/lab_pin.sym} 0 190 0 0 {name=l8 lab=T1}
C {devices/lab_pin.sym} -20 160 0 0 {name=l9 lab=VSS}
C {sky130_fd_pr/res_xhigh_po.sym} 0 240 0 0 {name=R16 W=2.0 L=2.490 model=res_xhigh_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 210 0 0 {name=l10 lab=T1}
C {devices/lab_pin.sym} 0 270 0 0 {name=l11 lab=S96}
C {devices/lab_pin.sym} -20 240 0 0 {name=l12 lab=VSS}
C {sky130_fd_pr/res_xhigh_po.sym} 0 320 0 0 {name=R15 W=2.0 L=4.995 model=res_xhigh_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 290 0 0 {name=l13 lab=S96}
C {devices/lab_pin.sym} 0 350 0 0 {name=l14 lab=T2}
C {devices/lab_pin.sym} -20 320 0 0 {name=l15 lab=VSS}
T {the step from code 2 to 1, split at the 96% tap} 40 320 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_xhigh_po.sym} 0 400 0 0 {name=R14 W=2.0 L=7.440 model=res_xhigh_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 370 0 0 {name=l16 lab=T2}
C {devices/lab_pin.sym} 0 430 0 0 {name=l17 lab=T3}
C {devices/lab_pin.sym} -20 400 0 0 {name=l18 lab=VSS}
C {sky130_fd_pr/res_xhigh_po.sym} 0 480 0 0 {name=R13 W=2.0 L=7.345 model=res_xhigh_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 450 0 0 {name=l19 lab=T3}
C {devices/lab_pin.sym} 0 510 0 0 {name=l20 lab=T4}
C {devices/lab_pin.sym} -20 480 0 0 {name=l21 lab=VSS}
C {sky130_fd_pr/res_xhigh_po.sym} 0 560 0 0 {name=R12 W=2.0 L=7.255 model=res_xhigh_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 530 0 0 {name=l22 lab=T4}
C {devices/lab_pin.sym} 0 590 0 0 {name=l23 lab=T5}
C {devices/lab_pin.sym} -20 560 0 0 {name=l24 lab=VSS}
C {sky130_fd_pr/res_xhigh_po.sym} 0 640 0 0 {name=R11 W=2.0 L=7.170 model=res_xhigh_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 610 0 0 {name=l25 lab=T5}
C {devices/lab_pin.sym} 0 670 0 0 {name=l26 lab=T6}
C {devices/lab_pin.sym} -20 640 0 0 {name=l27 lab=VSS}
C {sky130_fd_pr/res_xhigh_po.sym} 0 720 0 0 {name=R10 W=2.0 L=7.080 model=res_xhigh_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 690 0 0 {name=l28 lab=T6}
C {devices/lab_pin.sym} 0 750 0 0 {name=l29 lab=T7}
C {devices/lab_pin.sym} -20 720 0 0 {name=l30 lab=VSS}
C {sky130_fd_pr/res_xhigh_po.sym} 0 800 0 0 {name=R9 W=2.0 L=6.995 model=res_xhigh_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 770 0 0 {name=l31 lab=T7}
C {devices/lab_pin.sym} 0 830 0 0 {name=l32 lab=T8}
C {devices/lab_pin.sym} -20 800 0 0 {name=l33 lab=VSS}
C {sky130_fd_pr/res_xhigh_po.sym} 0 880 0 0 {name=R8 W=2.0 L=6.910 model=res_xhigh_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 850 0 0 {name=l34 lab=T8}
C {devices/lab_pin.sym} 0 910 0 0 {name=l35 lab=T9}
C {devices/lab_pin.sym} -20 880 0 0 {name=l36 lab=VSS}
C {sky130_fd_pr/res_xhigh_po.sym} 0 960 0 0 {name=R7 W=2.0 L=6.830 model=res_xhigh_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 930 0 0 {name=l37 lab=T9}
C {devices/lab_pin.sym} 0 990 0 0 {name=l38 lab=T10}
C {devices/lab_pin.sym} -20 960 0 0 {name=l39 lab=VSS}
C {sky130_fd_pr/res_xhigh_po.sym} 0 1040 0 0 {name=R6 W=2.0 L=6.745 model=res_xhigh_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 1010 0 0 {name=l40 lab=T10}
C {devices/lab_pin.sym} 0 1070 0 0 {name=l41 lab=T11}
C {devices/lab_pin.sym} -20 1040 0 0 {name=l42 lab=VSS}
C {sky130_fd_pr/res_xhigh_po.sym} 0 1120 0 0 {name=R5 W=2.0 L=6.670 model=res_xhigh_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 1090 0 0 {name=l43 lab=T11}
C {devices/lab_pin.sym} 0 1150 0 0 {name=l44 lab=T12}
C {devices/lab_pin.sym} -20 1120 0 0 {name=l45 lab=VSS}
C {sky130_fd_pr/res_xhigh_po.sym} 0 1200 0 0 {name=R4 W=2.0 L=6.590 model=res_xhigh_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 1170 0 0 {name=l46 lab=T12}
C {devices/lab_pin.sym} 0 1230 0 0 {name=l47 lab=T13}
C {devices/lab_pin.sym} -20 1200 0 0 {name=l48 lab=VSS}
C {sky130_fd_pr/res_xhigh_po.sym} 0 1280 0 0 {name=R3 W=2.0 L=6.515 model=res_xhigh_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 1250 0 0 {name=l49 lab=T13}
C {devices/lab_pin.sym} 0 1310 0 0 {name=l50 lab=T14}
C {devices/lab_pin.sym} -20 1280 0 0 {name=l51 lab=VSS}
C {sky130_fd_pr/res_xhigh_po.sym} 0 1360 0 0 {name=R2 W=2.0 L=6.435 model=res_xhigh_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 1330 0 0 {name=l52 lab=T14}
C {devices/lab_pin.sym} 0 1390 0 0 {name=l53 lab=T15}
C {devices/lab_pin.sym} -20 1360 0 0 {name=l54 lab=VSS}
T {one 0.6% step a segment, lengths net of the two 55 ohm heads; wide and long, as the kit model turns negative near 9 v across a 1 um segment and the solver found that point} 40 1360 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_xhigh_po.sym} 0 1440 0 0 {name=R1 W=0.35 L=156.260 model=res_xhigh_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 1410 0 0 {name=l55 lab=T15}
C {devices/lab_pin.sym} 0 1470 0 0 {name=l56 lab=VSS}
C {devices/lab_pin.sym} -20 1440 0 0 {name=l57 lab=VSS}
T {0.461 of top, to the code 15 tap} 40 1440 0 0 0.2 0.2 {}
T {trim inverters} 700 -120 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 700 0 0 0 {name=MI0 W=0.5 L=0.5 nf=1 mult=1 model=pfet_01v8_hvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 720 -30 0 0 {name=l58 lab=TRIMB0}
C {devices/lab_pin.sym} 680 0 0 0 {name=l59 lab=TRIM0}
C {devices/lab_pin.sym} 720 30 0 0 {name=l60 lab=VDD}
C {devices/lab_pin.sym} 720 0 0 0 {name=l61 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 700 150 0 0 {name=MI1 W=0.5 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 720 120 0 0 {name=l62 lab=TRIMB0}
C {devices/lab_pin.sym} 680 150 0 0 {name=l63 lab=TRIM0}
C {devices/lab_pin.sym} 720 180 0 0 {name=l64 lab=VSS}
C {devices/lab_pin.sym} 720 150 0 0 {name=l65 lab=VSS}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 900 0 0 0 {name=MI2 W=0.5 L=0.5 nf=1 mult=1 model=pfet_01v8_hvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 920 -30 0 0 {name=l66 lab=TRIMB1}
C {devices/lab_pin.sym} 880 0 0 0 {name=l67 lab=TRIM1}
C {devices/lab_pin.sym} 920 30 0 0 {name=l68 lab=VDD}
C {devices/lab_pin.sym} 920 0 0 0 {name=l69 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 900 150 0 0 {name=MI3 W=0.5 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 920 120 0 0 {name=l70 lab=TRIMB1}
C {devices/lab_pin.sym} 880 150 0 0 {name=l71 lab=TRIM1}
C {devices/lab_pin.sym} 920 180 0 0 {name=l72 lab=VSS}
C {devices/lab_pin.sym} 920 150 0 0 {name=l73 lab=VSS}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 1100 0 0 0 {name=MI4 W=0.5 L=0.5 nf=1 mult=1 model=pfet_01v8_hvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1120 -30 0 0 {name=l74 lab=TRIMB2}
C {devices/lab_pin.sym} 1080 0 0 0 {name=l75 lab=TRIM2}
C {devices/lab_pin.sym} 1120 30 0 0 {name=l76 lab=VDD}
C {devices/lab_pin.sym} 1120 0 0 0 {name=l77 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1100 150 0 0 {name=MI5 W=0.5 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1120 120 0 0 {name=l78 lab=TRIMB2}
C {devices/lab_pin.sym} 1080 150 0 0 {name=l79 lab=TRIM2}
C {devices/lab_pin.sym} 1120 180 0 0 {name=l80 lab=VSS}
C {devices/lab_pin.sym} 1120 150 0 0 {name=l81 lab=VSS}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 1300 0 0 0 {name=MI6 W=0.5 L=0.5 nf=1 mult=1 model=pfet_01v8_hvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1320 -30 0 0 {name=l82 lab=TRIMB3}
C {devices/lab_pin.sym} 1280 0 0 0 {name=l83 lab=TRIM3}
C {devices/lab_pin.sym} 1320 30 0 0 {name=l84 lab=VDD}
C {devices/lab_pin.sym} 1320 0 0 0 {name=l85 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1300 150 0 0 {name=MI7 W=0.5 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1320 120 0 0 {name=l86 lab=TRIMB3}
C {devices/lab_pin.sym} 1280 150 0 0 {name=l87 lab=TRIM3}
C {devices/lab_pin.sym} 1320 180 0 0 {name=l88 lab=VSS}
C {devices/lab_pin.sym} 1320 150 0 0 {name=l89 lab=VSS}
T {static, so high threshold and long for leakage} 740 200 0 0 0.2 0.2 {}
T {tap tree, trim0 at the taps and trim3 at fb} 700 300 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 700 500 0 0 {name=M0 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 720 470 0 0 {name=l90 lab=T0}
C {devices/lab_pin.sym} 680 500 0 0 {name=l91 lab=TRIMB0}
C {devices/lab_pin.sym} 720 530 0 0 {name=l92 lab=S1_0}
C {devices/lab_pin.sym} 720 500 0 0 {name=l93 lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 900 500 0 0 {name=M1 W=0.42 L=0.35 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 920 470 0 0 {name=l94 lab=T0}
C {devices/lab_pin.sym} 880 500 0 0 {name=l95 lab=TRIM0}
C {devices/lab_pin.sym} 920 530 0 0 {name=l96 lab=S1_0}
C {devices/lab_pin.sym} 920 500 0 0 {name=l97 lab=VDD}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1100 500 0 0 {name=M2 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1120 470 0 0 {name=l98 lab=T1}
C {devices/lab_pin.sym} 1080 500 0 0 {name=l99 lab=TRIM0}
C {devices/lab_pin.sym} 1120 530 0 0 {name=l100 lab=S1_0}
C {devices/lab_pin.sym} 1120 500 0 0 {name=l101 lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1300 500 0 0 {name=M3 W=0.42 L=0.35 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1320 470 0 0 {name=l102 lab=T1}
C {devices/lab_pin.sym} 1280 500 0 0 {name=l103 lab=TRIMB0}
C {devices/lab_pin.sym} 1320 530 0 0 {name=l104 lab=S1_0}
C {devices/lab_pin.sym} 1320 500 0 0 {name=l105 lab=VDD}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1500 500 0 0 {name=M4 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1520 470 0 0 {name=l106 lab=T2}
C {devices/lab_pin.sym} 1480 500 0 0 {name=l107 lab=TRIMB0}
C {devices/lab_pin.sym} 1520 530 0 0 {name=l108 lab=S1_1}
C {devices/lab_pin.sym} 1520 500 0 0 {name=l109 lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1700 500 0 0 {name=M5 W=0.42 L=0.35 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1720 470 0 0 {name=l110 lab=T2}
C {devices/lab_pin.sym} 1680 500 0 0 {name=l111 lab=TRIM0}
C {devices/lab_pin.sym} 1720 530 0 0 {name=l112 lab=S1_1}
C {devices/lab_pin.sym} 1720 500 0 0 {name=l113 lab=VDD}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1900 500 0 0 {name=M6 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1920 470 0 0 {name=l114 lab=T3}
C {devices/lab_pin.sym} 1880 500 0 0 {name=l115 lab=TRIM0}
C {devices/lab_pin.sym} 1920 530 0 0 {name=l116 lab=S1_1}
C {devices/lab_pin.sym} 1920 500 0 0 {name=l117 lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2100 500 0 0 {name=M7 W=0.42 L=0.35 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2120 470 0 0 {name=l118 lab=T3}
C {devices/lab_pin.sym} 2080 500 0 0 {name=l119 lab=TRIMB0}
C {devices/lab_pin.sym} 2120 530 0 0 {name=l120 lab=S1_1}
C {devices/lab_pin.sym} 2120 500 0 0 {name=l121 lab=VDD}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2300 500 0 0 {name=M8 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2320 470 0 0 {name=l122 lab=T4}
C {devices/lab_pin.sym} 2280 500 0 0 {name=l123 lab=TRIMB0}
C {devices/lab_pin.sym} 2320 530 0 0 {name=l124 lab=S1_2}
C {devices/lab_pin.sym} 2320 500 0 0 {name=l125 lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2500 500 0 0 {name=M9 W=0.42 L=0.35 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2520 470 0 0 {name=l126 lab=T4}
C {devices/lab_pin.sym} 2480 500 0 0 {name=l127 lab=TRIM0}
C {devices/lab_pin.sym} 2520 530 0 0 {name=l128 lab=S1_2}
C {devices/lab_pin.sym} 2520 500 0 0 {name=l129 lab=VDD}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2700 500 0 0 {name=M10 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2720 470 0 0 {name=l130 lab=T5}
C {devices/lab_pin.sym} 2680 500 0 0 {name=l131 lab=TRIM0}
C {devices/lab_pin.sym} 2720 530 0 0 {name=l132 lab=S1_2}
C {devices/lab_pin.sym} 2720 500 0 0 {name=l133 lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2900 500 0 0 {name=M11 W=0.42 L=0.35 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2920 470 0 0 {name=l134 lab=T5}
C {devices/lab_pin.sym} 2880 500 0 0 {name=l135 lab=TRIMB0}
C {devices/lab_pin.sym} 2920 530 0 0 {name=l136 lab=S1_2}
C {devices/lab_pin.sym} 2920 500 0 0 {name=l137 lab=VDD}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 3100 500 0 0 {name=M12 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 3120 470 0 0 {name=l138 lab=T6}
C {devices/lab_pin.sym} 3080 500 0 0 {name=l139 lab=TRIMB0}
C {devices/lab_pin.sym} 3120 530 0 0 {name=l140 lab=S1_3}
C {devices/lab_pin.sym} 3120 500 0 0 {name=l141 lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3300 500 0 0 {name=M13 W=0.42 L=0.35 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 3320 470 0 0 {name=l142 lab=T6}
C {devices/lab_pin.sym} 3280 500 0 0 {name=l143 lab=TRIM0}
C {devices/lab_pin.sym} 3320 530 0 0 {name=l144 lab=S1_3}
C {devices/lab_pin.sym} 3320 500 0 0 {name=l145 lab=VDD}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 3500 500 0 0 {name=M14 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 3520 470 0 0 {name=l146 lab=T7}
C {devices/lab_pin.sym} 3480 500 0 0 {name=l147 lab=TRIM0}
C {devices/lab_pin.sym} 3520 530 0 0 {name=l148 lab=S1_3}
C {devices/lab_pin.sym} 3520 500 0 0 {name=l149 lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3700 500 0 0 {name=M15 W=0.42 L=0.35 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 3720 470 0 0 {name=l150 lab=T7}
C {devices/lab_pin.sym} 3680 500 0 0 {name=l151 lab=TRIMB0}
C {devices/lab_pin.sym} 3720 530 0 0 {name=l152 lab=S1_3}
C {devices/lab_pin.sym} 3720 500 0 0 {name=l153 lab=VDD}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 3900 500 0 0 {name=M16 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 3920 470 0 0 {name=l154 lab=T8}
C {devices/lab_pin.sym} 3880 500 0 0 {name=l155 lab=TRIMB0}
C {devices/lab_pin.sym} 3920 530 0 0 {name=l156 lab=S1_4}
C {devices/lab_pin.sym} 3920 500 0 0 {name=l157 lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 4100 500 0 0 {name=M17 W=0.42 L=0.35 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 4120 470 0 0 {name=l158 lab=T8}
C {devices/lab_pin.sym} 4080 500 0 0 {name=l159 lab=TRIM0}
C {devices/lab_pin.sym} 4120 530 0 0 {name=l160 lab=S1_4}
C {devices/lab_pin.sym} 4120 500 0 0 {name=l161 lab=VDD}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 4300 500 0 0 {name=M18 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 4320 470 0 0 {name=l162 lab=T9}
C {devices/lab_pin.sym} 4280 500 0 0 {name=l163 lab=TRIM0}
C {devices/lab_pin.sym} 4320 530 0 0 {name=l164 lab=S1_4}
C {devices/lab_pin.sym} 4320 500 0 0 {name=l165 lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 4500 500 0 0 {name=M19 W=0.42 L=0.35 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 4520 470 0 0 {name=l166 lab=T9}
C {devices/lab_pin.sym} 4480 500 0 0 {name=l167 lab=TRIMB0}
C {devices/lab_pin.sym} 4520 530 0 0 {name=l168 lab=S1_4}
C {devices/lab_pin.sym} 4520 500 0 0 {name=l169 lab=VDD}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 4700 500 0 0 {name=M20 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 4720 470 0 0 {name=l170 lab=T10}
C {devices/lab_pin.sym} 4680 500 0 0 {name=l171 lab=TRIMB0}
C {devices/lab_pin.sym} 4720 530 0 0 {name=l172 lab=S1_5}
C {devices/lab_pin.sym} 4720 500 0 0 {name=l173 lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 4900 500 0 0 {name=M21 W=0.42 L=0.35 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 4920 470 0 0 {name=l174 lab=T10}
C {devices/lab_pin.sym} 4880 500 0 0 {name=l175 lab=TRIM0}
C {devices/lab_pin.sym} 4920 530 0 0 {name=l176 lab=S1_5}
C {devices/lab_pin.sym} 4920 500 0 0 {name=l177 lab=VDD}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 5100 500 0 0 {name=M22 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 5120 470 0 0 {name=l178 lab=T11}
C {devices/lab_pin.sym} 5080 500 0 0 {name=l179 lab=TRIM0}
C {devices/lab_pin.sym} 5120 530 0 0 {name=l180 lab=S1_5}
C {devices/lab_pin.sym} 5120 500 0 0 {name=l181 lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 5300 500 0 0 {name=M23 W=0.42 L=0.35 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 5320 470 0 0 {name=l182 lab=T11}
C {devices/lab_pin.sym} 5280 500 0 0 {name=l183 lab=TRIMB0}
C {devices/lab_pin.sym} 5320 530 0 0 {name=l184 lab=S1_5}
C {devices/lab_pin.sym} 5320 500 0 0 {name=l185 lab=VDD}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 5500 500 0 0 {name=M24 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 5520 470 0 0 {name=l186 lab=T12}
C {devices/lab_pin.sym} 5480 500 0 0 {name=l187 lab=TRIMB0}
C {devices/lab_pin.sym} 5520 530 0 0 {name=l188 lab=S1_6}
C {devices/lab_pin.sym} 5520 500 0 0 {name=l189 lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 5700 500 0 0 {name=M25 W=0.42 L=0.35 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 5720 470 0 0 {name=l190 lab=T12}
C {devices/lab_pin.sym} 5680 500 0 0 {name=l191 lab=TRIM0}
C {devices/lab_pin.sym} 5720 530 0 0 {name=l192 lab=S1_6}
C {devices/lab_pin.sym} 5720 500 0 0 {name=l193 lab=VDD}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 5900 500 0 0 {name=M26 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 5920 470 0 0 {name=l194 lab=T13}
C {devices/lab_pin.sym} 5880 500 0 0 {name=l195 lab=TRIM0}
C {devices/lab_pin.sym} 5920 530 0 0 {name=l196 lab=S1_6}
C {devices/lab_pin.sym} 5920 500 0 0 {name=l197 lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 6100 500 0 0 {name=M27 W=0.42 L=0.35 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 6120 470 0 0 {name=l198 lab=T13}
C {devices/lab_pin.sym} 6080 500 0 0 {name=l199 lab=TRIMB0}
C {devices/lab_pin.sym} 6120 530 0 0 {name=l200 lab=S1_6}
C {devices/lab_pin.sym} 6120 500 0 0 {name=l201 lab=VDD}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 6300 500 0 0 {name=M28 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 6320 470 0 0 {name=l202 lab=T14}
C {devices/lab_pin.sym} 6280 500 0 0 {name=l203 lab=TRIMB0}
C {devices/lab_pin.sym} 6320 530 0 0 {name=l204 lab=S1_7}
C {devices/lab_pin.sym} 6320 500 0 0 {name=l205 lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 6500 500 0 0 {name=M29 W=0.42 L=0.35 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 6520 470 0 0 {name=l206 lab=T14}
C {devices/lab_pin.sym} 6480 500 0 0 {name=l207 lab=TRIM0}
C {devices/lab_pin.sym} 6520 530 0 0 {name=l208 lab=S1_7}
C {devices/lab_pin.sym} 6520 500 0 0 {name=l209 lab=VDD}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 6700 500 0 0 {name=M30 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 6720 470 0 0 {name=l210 lab=T15}
C {devices/lab_pin.sym} 6680 500 0 0 {name=l211 lab=TRIM0}
C {devices/lab_pin.sym} 6720 530 0 0 {name=l212 lab=S1_7}
C {devices/lab_pin.sym} 6720 500 0 0 {name=l213 lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 6900 500 0 0 {name=M31 W=0.42 L=0.35 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 6920 470 0 0 {name=l214 lab=T15}
C {devices/lab_pin.sym} 6880 500 0 0 {name=l215 lab=TRIMB0}
C {devices/lab_pin.sym} 6920 530 0 0 {name=l216 lab=S1_7}
C {devices/lab_pin.sym} 6920 500 0 0 {name=l217 lab=VDD}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 700 850 0 0 {name=M32 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 720 820 0 0 {name=l218 lab=S1_0}
C {devices/lab_pin.sym} 680 850 0 0 {name=l219 lab=TRIMB1}
C {devices/lab_pin.sym} 720 880 0 0 {name=l220 lab=S2_0}
C {devices/lab_pin.sym} 720 850 0 0 {name=l221 lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 900 850 0 0 {name=M33 W=0.42 L=0.35 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 920 820 0 0 {name=l222 lab=S1_0}
C {devices/lab_pin.sym} 880 850 0 0 {name=l223 lab=TRIM1}
C {devices/lab_pin.sym} 920 880 0 0 {name=l224 lab=S2_0}
C {devices/lab_pin.sym} 920 850 0 0 {name=l225 lab=VDD}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1100 850 0 0 {name=M34 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1120 820 0 0 {name=l226 lab=S1_1}
C {devices/lab_pin.sym} 1080 850 0 0 {name=l227 lab=TRIM1}
C {devices/lab_pin.sym} 1120 880 0 0 {name=l228 lab=S2_0}
C {devices/lab_pin.sym} 1120 850 0 0 {name=l229 lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1300 850 0 0 {name=M35 W=0.42 L=0.35 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1320 820 0 0 {name=l230 lab=S1_1}
C {devices/lab_pin.sym} 1280 850 0 0 {name=l231 lab=TRIMB1}
C {devices/lab_pin.sym} 1320 880 0 0 {name=l232 lab=S2_0}
C {devices/lab_pin.sym} 1320 850 0 0 {name=l233 lab=VDD}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1500 850 0 0 {name=M36 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1520 820 0 0 {name=l234 lab=S1_2}
C {devices/lab_pin.sym} 1480 850 0 0 {name=l235 lab=TRIMB1}
C {devices/lab_pin.sym} 1520 880 0 0 {name=l236 lab=S2_1}
C {devices/lab_pin.sym} 1520 850 0 0 {name=l237 lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1700 850 0 0 {name=M37 W=0.42 L=0.35 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1720 820 0 0 {name=l238 lab=S1_2}
C {devices/lab_pin.sym} 1680 850 0 0 {name=l239 lab=TRIM1}
C {devices/lab_pin.sym} 1720 880 0 0 {name=l240 lab=S2_1}
C {devices/lab_pin.sym} 1720 850 0 0 {name=l241 lab=VDD}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1900 850 0 0 {name=M38 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1920 820 0 0 {name=l242 lab=S1_3}
C {devices/lab_pin.sym} 1880 850 0 0 {name=l243 lab=TRIM1}
C {devices/lab_pin.sym} 1920 880 0 0 {name=l244 lab=S2_1}
C {devices/lab_pin.sym} 1920 850 0 0 {name=l245 lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2100 850 0 0 {name=M39 W=0.42 L=0.35 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2120 820 0 0 {name=l246 lab=S1_3}
C {devices/lab_pin.sym} 2080 850 0 0 {name=l247 lab=TRIMB1}
C {devices/lab_pin.sym} 2120 880 0 0 {name=l248 lab=S2_1}
C {devices/lab_pin.sym} 2120 850 0 0 {name=l249 lab=VDD}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2300 850 0 0 {name=M40 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2320 820 0 0 {name=l250 lab=S1_4}
C {devices/lab_pin.sym} 2280 850 0 0 {name=l251 lab=TRIMB1}
C {devices/lab_pin.sym} 2320 880 0 0 {name=l252 lab=S2_2}
C {devices/lab_pin.sym} 2320 850 0 0 {name=l253 lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2500 850 0 0 {name=M41 W=0.42 L=0.35 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2520 820 0 0 {name=l254 lab=S1_4}
C {devices/lab_pin.sym} 2480 850 0 0 {name=l255 lab=TRIM1}
C {devices/lab_pin.sym} 2520 880 0 0 {name=l256 lab=S2_2}
C {devices/lab_pin.sym} 2520 850 0 0 {name=l257 lab=VDD}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2700 850 0 0 {name=M42 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2720 820 0 0 {name=l258 lab=S1_5}
C {devices/lab_pin.sym} 2680 850 0 0 {name=l259 lab=TRIM1}
C {devices/lab_pin.sym} 2720 880 0 0 {name=l260 lab=S2_2}
C {devices/lab_pin.sym} 2720 850 0 0 {name=l261 lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2900 850 0 0 {name=M43 W=0.42 L=0.35 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2920 820 0 0 {name=l262 lab=S1_5}
C {devices/lab_pin.sym} 2880 850 0 0 {name=l263 lab=TRIMB1}
C {devices/lab_pin.sym} 2920 880 0 0 {name=l264 lab=S2_2}
C {devices/lab_pin.sym} 2920 850 0 0 {name=l265 lab=VDD}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 3100 850 0 0 {name=M44 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 3120 820 0 0 {name=l266 lab=S1_6}
C {devices/lab_pin.sym} 3080 850 0 0 {name=l267 lab=TRIMB1}
C {devices/lab_pin.sym} 3120 880 0 0 {name=l268 lab=S2_3}
C {devices/lab_pin.sym} 3120 850 0 0 {name=l269 lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3300 850 0 0 {name=M45 W=0.42 L=0.35 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 3320 820 0 0 {name=l270 lab=S1_6}
C {devices/lab_pin.sym} 3280 850 0 0 {name=l271 lab=TRIM1}
C {devices/lab_pin.sym} 3320 880 0 0 {name=l272 lab=S2_3}
C {devices/lab_pin.sym} 3320 850 0 0 {name=l273 lab=VDD}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 3500 850 0 0 {name=M46 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 3520 820 0 0 {name=l274 lab=S1_7}
C {devices/lab_pin.sym} 3480 850 0 0 {name=l275 lab=TRIM1}
C {devices/lab_pin.sym} 3520 880 0 0 {name=l276 lab=S2_3}
C {devices/lab_pin.sym} 3520 850 0 0 {name=l277 lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3700 850 0 0 {name=M47 W=0.42 L=0.35 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 3720 820 0 0 {name=l278 lab=S1_7}
C {devices/lab_pin.sym} 3680 850 0 0 {name=l279 lab=TRIMB1}
C {devices/lab_pin.sym} 3720 880 0 0 {name=l280 lab=S2_3}
C {devices/lab_pin.sym} 3720 850 0 0 {name=l281 lab=VDD}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 700 1200 0 0 {name=M48 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 720 1170 0 0 {name=l282 lab=S2_0}
C {devices/lab_pin.sym} 680 1200 0 0 {name=l283 lab=TRIMB2}
C {devices/lab_pin.sym} 720 1230 0 0 {name=l284 lab=S3_0}
C {devices/lab_pin.sym} 720 1200 0 0 {name=l285 lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 900 1200 0 0 {name=M49 W=0.42 L=0.35 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 920 1170 0 0 {name=l286 lab=S2_0}
C {devices/lab_pin.sym} 880 1200 0 0 {name=l287 lab=TRIM2}
C {devices/lab_pin.sym} 920 1230 0 0 {name=l288 lab=S3_0}
C {devices/lab_pin.sym} 920 1200 0 0 {name=l289 lab=VDD}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1100 1200 0 0 {name=M50 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1120 1170 0 0 {name=l290 lab=S2_1}
C {devices/lab_pin.sym} 1080 1200 0 0 {name=l291 lab=TRIM2}
C {devices/lab_pin.sym} 1120 1230 0 0 {name=l292 lab=S3_0}
C {devices/lab_pin.sym} 1120 1200 0 0 {name=l293 lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1300 1200 0 0 {name=M51 W=0.42 L=0.35 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1320 1170 0 0 {name=l294 lab=S2_1}
C {devices/lab_pin.sym} 1280 1200 0 0 {name=l295 lab=TRIMB2}
C {devices/lab_pin.sym} 1320 1230 0 0 {name=l296 lab=S3_0}
C {devices/lab_pin.sym} 1320 1200 0 0 {name=l297 lab=VDD}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1500 1200 0 0 {name=M52 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1520 1170 0 0 {name=l298 lab=S2_2}
C {devices/lab_pin.sym} 1480 1200 0 0 {name=l299 lab=TRIMB2}
C {devices/lab_pin.sym} 1520 1230 0 0 {name=l300 lab=S3_1}
C {devices/lab_pin.sym} 1520 1200 0 0 {name=l301 lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1700 1200 0 0 {name=M53 W=0.42 L=0.35 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1720 1170 0 0 {name=l302 lab=S2_2}
C {devices/lab_pin.sym} 1680 1200 0 0 {name=l303 lab=TRIM2}
C {devices/lab_pin.sym} 1720 1230 0 0 {name=l304 lab=S3_1}
C {devices/lab_pin.sym} 1720 1200 0 0 {name=l305 lab=VDD}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1900 1200 0 0 {name=M54 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1920 1170 0 0 {name=l306 lab=S2_3}
C {devices/lab_pin.sym} 1880 1200 0 0 {name=l307 lab=TRIM2}
C {devices/lab_pin.sym} 1920 1230 0 0 {name=l308 lab=S3_1}
C {devices/lab_pin.sym} 1920 1200 0 0 {name=l309 lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2100 1200 0 0 {name=M55 W=0.42 L=0.35 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2120 1170 0 0 {name=l310 lab=S2_3}
C {devices/lab_pin.sym} 2080 1200 0 0 {name=l311 lab=TRIMB2}
C {devices/lab_pin.sym} 2120 1230 0 0 {name=l312 lab=S3_1}
C {devices/lab_pin.sym} 2120 1200 0 0 {name=l313 lab=VDD}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 700 1550 0 0 {name=M56 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 720 1520 0 0 {name=l314 lab=S3_0}
C {devices/lab_pin.sym} 680 1550 0 0 {name=l315 lab=TRIMB3}
C {devices/lab_pin.sym} 720 1580 0 0 {name=l316 lab=FB}
C {devices/lab_pin.sym} 720 1550 0 0 {name=l317 lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 900 1550 0 0 {name=M57 W=0.42 L=0.35 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 920 1520 0 0 {name=l318 lab=S3_0}
C {devices/lab_pin.sym} 880 1550 0 0 {name=l319 lab=TRIM3}
C {devices/lab_pin.sym} 920 1580 0 0 {name=l320 lab=FB}
C {devices/lab_pin.sym} 920 1550 0 0 {name=l321 lab=VDD}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1100 1550 0 0 {name=M58 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1120 1520 0 0 {name=l322 lab=S3_1}
C {devices/lab_pin.sym} 1080 1550 0 0 {name=l323 lab=TRIM3}
C {devices/lab_pin.sym} 1120 1580 0 0 {name=l324 lab=FB}
C {devices/lab_pin.sym} 1120 1550 0 0 {name=l325 lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1300 1550 0 0 {name=M59 W=0.42 L=0.35 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1320 1520 0 0 {name=l326 lab=S3_1}
C {devices/lab_pin.sym} 1280 1550 0 0 {name=l327 lab=TRIMB3}
C {devices/lab_pin.sym} 1320 1580 0 0 {name=l328 lab=FB}
C {devices/lab_pin.sym} 1320 1550 0 0 {name=l329 lab=VDD}
T {transmission gates, minimum size because their channels load the taps} 740 560 0 0 0.2 0.2 {}
T {low threshold, as the hold taps near 0.75 v at ss_cold leave regular devices in weak inversion; every off gate is 0.3 v or more beyond its threshold} 740 580 0 0 0.2 0.2 {}
T {power-good tap filters} 1400 1900 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_xhigh_po.sym} 1400 2000 0 0 {name=R20 W=0.35 L=67.800 model=res_xhigh_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1400 1970 0 0 {name=l330 lab=S96}
C {devices/lab_pin.sym} 1400 2030 0 0 {name=l331 lab=TAP96}
C {devices/lab_pin.sym} 1380 2000 0 0 {name=l332 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1550 1900 0 0 {name=C2 W=7.0 L=7.0 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 1550 1870 0 0 {name=l333 lab=TOP}
C {devices/lab_pin.sym} 1550 1930 0 0 {name=l334 lab=TAP96}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1550 2100 0 0 {name=C3 W=7.0 L=7.0 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 1550 2070 0 0 {name=l335 lab=TAP96}
C {devices/lab_pin.sym} 1550 2130 0 0 {name=l336 lab=VSS}
C {sky130_fd_pr/res_xhigh_po.sym} 1800 2000 0 0 {name=R21 W=0.35 L=67.800 model=res_xhigh_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1800 1970 0 0 {name=l337 lab=S92}
C {devices/lab_pin.sym} 1800 2030 0 0 {name=l338 lab=TAP92}
C {devices/lab_pin.sym} 1780 2000 0 0 {name=l339 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1950 1900 0 0 {name=C4 W=7.3 L=7.3 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 1950 1870 0 0 {name=l340 lab=TOP}
C {devices/lab_pin.sym} 1950 1930 0 0 {name=l341 lab=TAP92}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1950 2100 0 0 {name=C5 W=7.0 L=7.0 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 1950 2070 0 0 {name=l342 lab=TAP92}
C {devices/lab_pin.sym} 1950 2130 0 0 {name=l343 lab=VSS}
T {about 500 kohm and 2 x 100 ff; the comparator's tap switches kicked the bare taps by 30 mv, enough to throw the kit resistor model into a false solution} 1440 2200 0 0 0.2 0.2 {}
T {the capacitors split top in the tap's own ratio, so the port follows a top step without loading the string} 1440 2220 0 0 0.2 0.2 {}
T {speed-up} 700 1900 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 700 2000 0 0 {name=C1 W=6.9 L=6.9 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 700 1970 0 0 {name=l344 lab=TOP}
C {devices/lab_pin.sym} 700 2030 0 0 {name=l345 lab=T8}
T {about 100 ff, matched to the taps, the tree and fb, so that the middle tap jumps to its final value on a top step} 740 2000 0 0 0.2 0.2 {}
