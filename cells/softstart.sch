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
C {devices/ipin.sym} -200 80 0 0 {name=p904 lab=FB}
C {devices/opin.sym} -200 100 0 0 {name=p905 lab=REFSS}
T {run inverter} 0 -120 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=M1P W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 -30 0 0 {name=p1 lab=VDD}
C {devices/lab_pin.sym} -20 0 0 0 {name=p2 lab=RUN}
C {devices/lab_pin.sym} 20 30 0 0 {name=p3 lab=RUN_B}
C {devices/lab_pin.sym} 20 0 0 0 {name=p4 lab=VDD}
T {minimum size, as it drives only the gates of m2, m3 and m4} 40 30 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 0 0 0 {name=M1N W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 320 -30 0 0 {name=p5 lab=RUN_B}
C {devices/lab_pin.sym} 280 0 0 0 {name=p6 lab=RUN}
C {devices/lab_pin.sym} 320 30 0 0 {name=p7 lab=VSS}
C {devices/lab_pin.sym} 320 0 0 0 {name=p8 lab=VSS}
T {reference switch and rc} 0 280 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 400 0 0 {name=M2 W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 370 0 0 {name=p9 lab=VREF}
C {devices/lab_pin.sym} -20 400 0 0 {name=p10 lab=RUN_B}
C {devices/lab_pin.sym} 20 430 0 0 {name=p11 lab=RC_TOP}
C {devices/lab_pin.sym} 20 400 0 0 {name=p12 lab=VDD}
T {opens the resistor at its vref end while run is low, so no current is drawn from vref; minimum size, its on resistance is under 1% of r1} 40 430 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_xhigh_po.sym} 600 400 0 0 {name=R1 W=0.69 L=600 model=res_xhigh_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 600 370 0 0 {name=p13 lab=RC_TOP}
C {devices/lab_pin.sym} 600 430 0 0 {name=p14 lab=REFSS}
C {devices/lab_pin.sym} 580 400 0 0 {name=p15 lab=VSS}
T {about 2 mohm, tau near 1.2 us with c1 and the ea's input at tt; tau 0.55 to 0.76 us overshot to 2.59 to 2.66 v at ss_cold, as the loop's tracking error outlasts a faster ramp} 640 430 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1200 400 0 0 {name=C1 model=cap_mim_m3_1 W=16 L=16 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1200 370 0 0 {name=p16 lab=REFSS}
C {devices/lab_pin.sym} 1200 430 0 0 {name=p17 lab=VSS}
T {about 0.52 pf; it leaves fb and refss 57 mv short of the tap at run at ss_cold, but a 53 ff c1 at the same tau let the ramp end early and drifted the wake window 1.5 mv at ss_cold} 1240 430 0 0 0.2 0.2 {}
T {follower switch} 0 680 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 800 0 0 {name=M3 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 770 0 0 {name=p18 lab=FB}
C {devices/lab_pin.sym} -20 800 0 0 {name=p19 lab=RUN_B}
C {devices/lab_pin.sym} 20 830 0 0 {name=p20 lab=REFSS}
C {devices/lab_pin.sym} 20 800 0 0 {name=p21 lab=VSS}
T {refss follows fb until run, so the loop starts at the output's own level; 1 um nmos and 2 um pmos keep refss within 1 mv of fb at ss_cold, where both halves are weak near 0.75 v} 40 830 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 800 0 0 {name=M4 W=2 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 620 770 0 0 {name=p22 lab=REFSS}
C {devices/lab_pin.sym} 580 800 0 0 {name=p23 lab=RUN}
C {devices/lab_pin.sym} 620 830 0 0 {name=p24 lab=FB}
C {devices/lab_pin.sym} 620 800 0 0 {name=p25 lab=VDD}
