v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -200 0 0 0 {name=p900 lab=VDD}
C {devices/iopin.sym} -200 20 0 0 {name=p901 lab=VSS}
C {devices/ipin.sym} -200 40 0 0 {name=p902 lab=FB}
C {devices/ipin.sym} -200 60 0 0 {name=p903 lab=REFSS}
C {devices/ipin.sym} -200 80 0 0 {name=p904 lab=VREG}
C {devices/opin.sym} -200 100 0 0 {name=p905 lab=OUT}
C {devices/iopin.sym} -200 120 0 0 {name=p906 lab=IBN}
C {devices/ipin.sym} -200 140 0 0 {name=p907 lab=PD}
C {devices/ipin.sym} -200 160 0 0 {name=p908 lab=HOLD}
T {tail mirror} 0 -120 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=M1 W=8 L=8 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 -30 0 0 {name=p1 lab=IBN}
C {devices/lab_pin.sym} -20 0 0 0 {name=p2 lab=IBN}
C {devices/lab_pin.sym} 20 30 0 0 {name=p3 lab=TAIL_REF}
C {devices/lab_pin.sym} 20 0 0 0 {name=p4 lab=VSS}
T {large area and resistor degeneration because tail mismatch reaches the input scaled by itail/gm1} 40 30 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 600 0 0 0 {name=R1 W=1 L=450 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 600 -30 0 0 {name=p5 lab=TAIL_REF}
C {devices/lab_pin.sym} 600 30 0 0 {name=p6 lab=VSS}
C {devices/lab_pin.sym} 580 0 0 0 {name=p7 lab=VSS}
T {about 0.14 V at 1 uA, the most that the 0.7 V input range at ss_cold leaves} 640 30 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 0 0 0 {name=M2 W=8 L=8 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1220 -30 0 0 {name=p8 lab=SOURCE_P}
C {devices/lab_pin.sym} 1180 0 0 0 {name=p9 lab=IBN}
C {devices/lab_pin.sym} 1220 30 0 0 {name=p10 lab=TAIL_P}
C {devices/lab_pin.sym} 1220 0 0 0 {name=p11 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 1500 0 0 0 {name=R2 W=1 L=450 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1500 -30 0 0 {name=p12 lab=TAIL_P}
C {devices/lab_pin.sym} 1500 30 0 0 {name=p13 lab=VSS}
C {devices/lab_pin.sym} 1480 0 0 0 {name=p14 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1800 0 0 0 {name=M3 W=8 L=8 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1820 -30 0 0 {name=p15 lab=SOURCE_N}
C {devices/lab_pin.sym} 1780 0 0 0 {name=p16 lab=IBN}
C {devices/lab_pin.sym} 1820 30 0 0 {name=p17 lab=TAIL_N}
C {devices/lab_pin.sym} 1820 0 0 0 {name=p18 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 2100 0 0 0 {name=R3 W=1 L=450 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2100 -30 0 0 {name=p19 lab=TAIL_N}
C {devices/lab_pin.sym} 2100 30 0 0 {name=p20 lab=VSS}
C {devices/lab_pin.sym} 2080 0 0 0 {name=p21 lab=VSS}
T {degenerated input pair} 0 280 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 400 0 0 {name=M4 W=12 L=2 nf=4 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 370 0 0 {name=p22 lab=STAGE1}
C {devices/lab_pin.sym} -20 400 0 0 {name=p23 lab=INP}
C {devices/lab_pin.sym} 20 430 0 0 {name=p24 lab=SOURCE_P}
C {devices/lab_pin.sym} 20 400 0 0 {name=p25 lab=VSS}
T {lvt for the 0.7 V input range at ss_cold} 40 430 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 600 400 0 0 {name=M5 W=12 L=2 nf=4 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 620 370 0 0 {name=p26 lab=MIRROR}
C {devices/lab_pin.sym} 580 400 0 0 {name=p27 lab=REFSS}
C {devices/lab_pin.sym} 620 430 0 0 {name=p28 lab=SOURCE_N}
C {devices/lab_pin.sym} 620 400 0 0 {name=p29 lab=VSS}
C {sky130_fd_pr/res_xhigh_po.sym} 900 400 0 0 {name=R4 W=0.69 L=190 model=res_xhigh_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 900 370 0 0 {name=p30 lab=SOURCE_P}
C {devices/lab_pin.sym} 900 430 0 0 {name=p31 lab=SOURCE_N}
C {devices/lab_pin.sym} 880 400 0 0 {name=p32 lab=VSS}
T {about 0.6 Mohm, gm1 near 2.7 uS, so gm1 x rz tracks the resistor corner} 940 430 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1500 400 0 0 {name=M6 W=20 L=0.35 nf=2 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1520 370 0 0 {name=p33 lab=SOURCE_P}
C {devices/lab_pin.sym} 1480 400 0 0 {name=p34 lab=SOURCE_P}
C {devices/lab_pin.sym} 1520 430 0 0 {name=p35 lab=SOURCE_N}
C {devices/lab_pin.sym} 1520 400 0 0 {name=p36 lab=VSS}
T {conducts only for large steps, so the whole tail steers and out slews} 1540 430 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2100 400 0 0 {name=M7 W=20 L=0.35 nf=2 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2120 370 0 0 {name=p37 lab=SOURCE_N}
C {devices/lab_pin.sym} 2080 400 0 0 {name=p38 lab=SOURCE_N}
C {devices/lab_pin.sym} 2120 430 0 0 {name=p39 lab=SOURCE_P}
C {devices/lab_pin.sym} 2120 400 0 0 {name=p40 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2400 400 0 0 {name=M31 W=1 L=0.5 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2420 370 0 0 {name=p41 lab=SOURCE_P}
C {devices/lab_pin.sym} 2380 400 0 0 {name=p42 lab=SOURCE_P}
C {devices/lab_pin.sym} 2420 430 0 0 {name=p43 lab=CLAMP_P}
C {devices/lab_pin.sym} 2420 400 0 0 {name=p44 lab=VSS}
T {clamps the source to its gate while the tails are still off, so the gates' rise cannot lift it above vdd} 2440 430 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 3000 400 0 0 {name=M32 W=1 L=0.5 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 3020 370 0 0 {name=p45 lab=SOURCE_N}
C {devices/lab_pin.sym} 2980 400 0 0 {name=p46 lab=SOURCE_N}
C {devices/lab_pin.sym} 3020 430 0 0 {name=p47 lab=CLAMP_N}
C {devices/lab_pin.sym} 3020 400 0 0 {name=p48 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2400 560 0 0 {name=M38 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2420 530 0 0 {name=pm38d lab=CLAMP_P}
C {devices/lab_pin.sym} 2380 560 0 0 {name=pm38g lab=PD_B}
C {devices/lab_pin.sym} 2420 590 0 0 {name=pm38s lab=INP}
C {devices/lab_pin.sym} 2420 560 0 0 {name=pm38b lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 3000 560 0 0 {name=M39 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 3020 530 0 0 {name=pm39d lab=CLAMP_N}
C {devices/lab_pin.sym} 2980 560 0 0 {name=pm39g lab=PD_B}
C {devices/lab_pin.sym} 3020 590 0 0 {name=pm39s lab=REFSS}
C {devices/lab_pin.sym} 3020 560 0 0 {name=pm39b lab=VSS}
T {clamps open in power down, where the tap holds the plus input at vdd and the clamp would feed refss from stage1} 2440 620 0 0 0.2 0.2 {}
T {degenerated load} 0 680 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 0 800 0 0 {name=R5 W=1 L=300 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 770 0 0 {name=p49 lab=VDD}
C {devices/lab_pin.sym} 0 830 0 0 {name=p50 lab=LOAD_N}
C {devices/lab_pin.sym} -20 800 0 0 {name=p51 lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 300 800 0 0 {name=M8 W=24 L=2 nf=2 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 320 770 0 0 {name=p52 lab=LOAD_N}
C {devices/lab_pin.sym} 280 800 0 0 {name=p53 lab=MIRROR}
C {devices/lab_pin.sym} 320 830 0 0 {name=p54 lab=MIRROR}
C {devices/lab_pin.sym} 320 800 0 0 {name=p55 lab=VDD}
T {lvt for headroom at 1.62 V, area and degeneration for offset} 340 830 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 900 800 0 0 {name=R6 W=1 L=300 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 900 770 0 0 {name=p56 lab=VDD}
C {devices/lab_pin.sym} 900 830 0 0 {name=p57 lab=LOAD_P}
C {devices/lab_pin.sym} 880 800 0 0 {name=p58 lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1200 800 0 0 {name=M9 W=24 L=2 nf=2 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1220 770 0 0 {name=p59 lab=LOAD_P}
C {devices/lab_pin.sym} 1180 800 0 0 {name=p60 lab=MIRROR}
C {devices/lab_pin.sym} 1220 830 0 0 {name=p61 lab=STAGE1}
C {devices/lab_pin.sym} 1220 800 0 0 {name=p62 lab=VDD}
T {sink current copy} 0 1080 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 0 1200 0 0 {name=R7 W=1 L=600 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 1170 0 0 {name=p63 lab=VDD}
C {devices/lab_pin.sym} 0 1230 0 0 {name=p64 lab=COPY}
C {devices/lab_pin.sym} -20 1200 0 0 {name=p65 lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 300 1200 0 0 {name=M10 W=12.0 L=2 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 320 1170 0 0 {name=p66 lab=COPY}
C {devices/lab_pin.sym} 280 1200 0 0 {name=p67 lab=MIRROR}
C {devices/lab_pin.sym} 320 1230 0 0 {name=p68 lab=SINK}
C {devices/lab_pin.sym} 320 1200 0 0 {name=p69 lab=VDD}
T {half the load current, so the sink follows the refss side and pulls out harder when out falls} 340 1230 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 1200 0 0 {name=M11 W=2 L=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 920 1170 0 0 {name=p70 lab=SINK}
C {devices/lab_pin.sym} 880 1200 0 0 {name=p71 lab=SINK}
C {devices/lab_pin.sym} 920 1230 0 0 {name=p72 lab=VSS}
C {devices/lab_pin.sym} 920 1200 0 0 {name=p73 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1200 1200 0 0 {name=M12 W=2 L=2 nf=1 mult=2 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1220 1170 0 0 {name=p74 lab=OUT}
C {devices/lab_pin.sym} 1180 1200 0 0 {name=p75 lab=SINK}
C {devices/lab_pin.sym} 1220 1230 0 0 {name=p76 lab=VSS}
C {devices/lab_pin.sym} 1220 1200 0 0 {name=p77 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1500 1200 0 0 {name=M37 W=8 L=8 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1520 1170 0 0 {name=p78 lab=OUT}
C {devices/lab_pin.sym} 1480 1200 0 0 {name=p79 lab=IBN}
C {devices/lab_pin.sym} 1520 1230 0 0 {name=p80 lab=SINK_FIXED}
C {devices/lab_pin.sym} 1520 1200 0 0 {name=p81 lab=VSS}
T {a fixed share of the sink, so out can fall while the refss side is starved} 1540 1230 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 2100 1200 0 0 {name=R11 W=1 L=450 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2100 1170 0 0 {name=p82 lab=SINK_FIXED}
C {devices/lab_pin.sym} 2100 1230 0 0 {name=p83 lab=VSS}
C {devices/lab_pin.sym} 2080 1200 0 0 {name=p84 lab=VSS}
T {output stage and compensation} 0 1480 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 1600 0 0 {name=M13 W=10 L=2 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 1570 0 0 {name=p85 lab=VDD}
C {devices/lab_pin.sym} -20 1600 0 0 {name=p86 lab=STAGE1}
C {devices/lab_pin.sym} 20 1630 0 0 {name=p87 lab=OUT}
C {devices/lab_pin.sym} 20 1600 0 0 {name=p88 lab=VDD}
T {sized so that stage1 sits near the mirror voltage at balance at all three corners (offset within 1.5 mV)} 40 1630 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 600 1600 0 0 {name=C1 model=cap_mim_m3_1 W=21 L=21 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 600 1570 0 0 {name=p89 lab=STAGE1}
C {devices/lab_pin.sym} 600 1630 0 0 {name=p90 lab=COMP}
T {cc, about 0.9 pF, so the 2 uA of the tails slew stage1 at 2 V/us} 640 1630 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_xhigh_po.sym} 1200 1600 0 0 {name=R8 W=0.69 L=560 model=res_xhigh_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1200 1570 0 0 {name=p91 lab=COMP}
C {devices/lab_pin.sym} 1200 1630 0 0 {name=p92 lab=OUT}
C {devices/lab_pin.sym} 1180 1600 0 0 {name=p93 lab=VSS}
T {rz, about 1.8 Mohm, zero near 100 kHz with c1, mid-band gain gm1 x rz near 4.8} 1240 1630 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1800 1600 0 0 {name=C2 model=cap_mim_m3_1 W=3 L=3 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1800 1570 0 0 {name=p94 lab=COMP}
C {devices/lab_pin.sym} 1800 1630 0 0 {name=p95 lab=OUT}
T {about 20 fF across rz, rolls off the local loop through rz above 4 MHz} 1840 1630 0 0 0.2 0.2 {}
T {power down} 0 1880 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 2000 0 0 {name=M14P W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 1970 0 0 {name=p96 lab=VDD}
C {devices/lab_pin.sym} -20 2000 0 0 {name=p97 lab=PD}
C {devices/lab_pin.sym} 20 2030 0 0 {name=p98 lab=PD_B}
C {devices/lab_pin.sym} 20 2000 0 0 {name=p99 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 300 2000 0 0 {name=M14N W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 320 1970 0 0 {name=p100 lab=PD_B}
C {devices/lab_pin.sym} 280 2000 0 0 {name=p101 lab=PD}
C {devices/lab_pin.sym} 320 2030 0 0 {name=p102 lab=VSS}
C {devices/lab_pin.sym} 320 2000 0 0 {name=p103 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 600 2000 0 0 {name=M15 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 620 1970 0 0 {name=p104 lab=IBN}
C {devices/lab_pin.sym} 580 2000 0 0 {name=p105 lab=PD}
C {devices/lab_pin.sym} 620 2030 0 0 {name=p106 lab=VSS}
C {devices/lab_pin.sym} 620 2000 0 0 {name=p107 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 900 2000 0 0 {name=M16 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 920 1970 0 0 {name=p108 lab=SINK}
C {devices/lab_pin.sym} 880 2000 0 0 {name=p109 lab=PD}
C {devices/lab_pin.sym} 920 2030 0 0 {name=p110 lab=VSS}
C {devices/lab_pin.sym} 920 2000 0 0 {name=p111 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1200 2000 0 0 {name=M17 W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1220 1970 0 0 {name=p112 lab=VDD}
C {devices/lab_pin.sym} 1180 2000 0 0 {name=p113 lab=PD_B}
C {devices/lab_pin.sym} 1220 2030 0 0 {name=p114 lab=STAGE1}
C {devices/lab_pin.sym} 1220 2000 0 0 {name=p115 lab=VDD}
T {stage1 goes high, not low, because a low stage1 drains the floating pair through m4} 1240 2030 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 2000 0 0 {name=M18 W=0.84 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1820 1970 0 0 {name=p116 lab=OUT}
C {devices/lab_pin.sym} 1780 2000 0 0 {name=p117 lab=PD}
C {devices/lab_pin.sym} 1820 2030 0 0 {name=p118 lab=VSS}
C {devices/lab_pin.sym} 1820 2000 0 0 {name=p119 lab=VSS}
T {pd pulls out low, so the pass device holds vreg at vdd} 1840 2030 0 0 0.2 0.2 {}
T {hold: the plus input on 0.96 of vreg} 0 2280 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 2400 0 0 {name=M19P W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 2370 0 0 {name=p120 lab=VDD}
C {devices/lab_pin.sym} -20 2400 0 0 {name=p121 lab=HOLD}
C {devices/lab_pin.sym} 20 2430 0 0 {name=p122 lab=HOLD_B}
C {devices/lab_pin.sym} 20 2400 0 0 {name=p123 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 300 2400 0 0 {name=M19N W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 320 2370 0 0 {name=p124 lab=HOLD_B}
C {devices/lab_pin.sym} 280 2400 0 0 {name=p125 lab=HOLD}
C {devices/lab_pin.sym} 320 2430 0 0 {name=p126 lab=VSS}
C {devices/lab_pin.sym} 320 2400 0 0 {name=p127 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 600 2400 0 0 {name=M24 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 620 2370 0 0 {name=p128 lab=VDD}
C {devices/lab_pin.sym} 580 2400 0 0 {name=p129 lab=PD}
C {devices/lab_pin.sym} 620 2430 0 0 {name=p130 lab=NOR_MID}
C {devices/lab_pin.sym} 620 2400 0 0 {name=p131 lab=VDD}
T {bleed on only with hold high and pd low, so power down draws nothing from vreg} 640 2430 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 2400 0 0 {name=M25 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1220 2370 0 0 {name=p132 lab=NOR_MID}
C {devices/lab_pin.sym} 1180 2400 0 0 {name=p133 lab=HOLD_B}
C {devices/lab_pin.sym} 1220 2430 0 0 {name=p134 lab=BLEED_ON}
C {devices/lab_pin.sym} 1220 2400 0 0 {name=p135 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1500 2400 0 0 {name=M26 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1520 2370 0 0 {name=p136 lab=BLEED_ON}
C {devices/lab_pin.sym} 1480 2400 0 0 {name=p137 lab=PD}
C {devices/lab_pin.sym} 1520 2430 0 0 {name=p138 lab=VSS}
C {devices/lab_pin.sym} 1520 2400 0 0 {name=p139 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1800 2400 0 0 {name=M27 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1820 2370 0 0 {name=p140 lab=BLEED_ON}
C {devices/lab_pin.sym} 1780 2400 0 0 {name=p141 lab=HOLD_B}
C {devices/lab_pin.sym} 1820 2430 0 0 {name=p142 lab=VSS}
C {devices/lab_pin.sym} 1820 2400 0 0 {name=p143 lab=VSS}
C {sky130_fd_pr/res_xhigh_po.sym} 2100 2400 0 0 {name=R9 W=0.69 L=11.4 model=res_xhigh_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2100 2370 0 0 {name=p144 lab=VREG}
C {devices/lab_pin.sym} 2100 2430 0 0 {name=p145 lab=TAP}
C {devices/lab_pin.sym} 2080 2400 0 0 {name=p146 lab=VSS}
C {sky130_fd_pr/res_xhigh_po.sym} 2400 2400 0 0 {name=R10 W=0.69 L=274 model=res_xhigh_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2400 2370 0 0 {name=p147 lab=TAP}
C {devices/lab_pin.sym} 2400 2430 0 0 {name=p148 lab=BLEED_LOW}
C {devices/lab_pin.sym} 2380 2400 0 0 {name=p149 lab=VSS}
T {about 1 uA at vdd/2, as a larger bleed raises the gm of the pass and the crossover of the pass-alone loop} 2440 2430 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3000 2400 0 0 {name=M28 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 3020 2370 0 0 {name=p150 lab=BLEED_LOW}
C {devices/lab_pin.sym} 2980 2400 0 0 {name=p151 lab=BLEED_ON}
C {devices/lab_pin.sym} 3020 2430 0 0 {name=p152 lab=VSS}
C {devices/lab_pin.sym} 3020 2400 0 0 {name=p153 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 3300 2400 0 0 {name=M29P W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 3320 2370 0 0 {name=p154 lab=VDD}
C {devices/lab_pin.sym} 3280 2400 0 0 {name=p155 lab=BLEED_ON}
C {devices/lab_pin.sym} 3320 2430 0 0 {name=p156 lab=BLEED_ON_B}
C {devices/lab_pin.sym} 3320 2400 0 0 {name=p157 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 3600 2400 0 0 {name=M29N W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 3620 2370 0 0 {name=p158 lab=BLEED_ON_B}
C {devices/lab_pin.sym} 3580 2400 0 0 {name=p159 lab=BLEED_ON}
C {devices/lab_pin.sym} 3620 2430 0 0 {name=p160 lab=VSS}
C {devices/lab_pin.sym} 3620 2400 0 0 {name=p161 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 3900 2400 0 0 {name=M20 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 3920 2370 0 0 {name=p162 lab=FB}
C {devices/lab_pin.sym} 3880 2400 0 0 {name=p163 lab=HOLD_B}
C {devices/lab_pin.sym} 3920 2430 0 0 {name=p164 lab=INP}
C {devices/lab_pin.sym} 3920 2400 0 0 {name=p165 lab=VSS}
T {the plus input stays on the tap in pd, so it does not jump at pd release and kick stage1 and out} 3940 2430 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 4500 2400 0 0 {name=M21 W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 4520 2370 0 0 {name=p166 lab=INP}
C {devices/lab_pin.sym} 4480 2400 0 0 {name=p167 lab=HOLD}
C {devices/lab_pin.sym} 4520 2430 0 0 {name=p168 lab=FB}
C {devices/lab_pin.sym} 4520 2400 0 0 {name=p169 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 4800 2400 0 0 {name=M22 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 4820 2370 0 0 {name=p170 lab=TAP}
C {devices/lab_pin.sym} 4780 2400 0 0 {name=p171 lab=HOLD}
C {devices/lab_pin.sym} 4820 2430 0 0 {name=p172 lab=INP}
C {devices/lab_pin.sym} 4820 2400 0 0 {name=p173 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 5100 2400 0 0 {name=M23 W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 5120 2370 0 0 {name=p174 lab=INP}
C {devices/lab_pin.sym} 5080 2400 0 0 {name=p175 lab=HOLD_B}
C {devices/lab_pin.sym} 5120 2430 0 0 {name=p176 lab=TAP}
C {devices/lab_pin.sym} 5120 2400 0 0 {name=p177 lab=VDD}
T {hold: vreg discharge while out is driven high} 0 2680 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 2800 0 0 {name=M33 W=0.42 L=2 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 2770 0 0 {name=p178 lab=VDD}
C {devices/lab_pin.sym} -20 2800 0 0 {name=p179 lab=STAGE1}
C {devices/lab_pin.sym} 20 2830 0 0 {name=p180 lab=DISCHARGE}
C {devices/lab_pin.sym} 20 2800 0 0 {name=p181 lab=VDD}
T {a 1/24 copy of m13, so it carries tens of nA at the working point and uA once stage1 falls to drive out high} 40 2830 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 2800 0 0 {name=M34 W=1 L=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 620 2770 0 0 {name=p182 lab=DISCHARGE}
C {devices/lab_pin.sym} 580 2800 0 0 {name=p183 lab=DISCHARGE}
C {devices/lab_pin.sym} 620 2830 0 0 {name=p184 lab=VSS}
C {devices/lab_pin.sym} 620 2800 0 0 {name=p185 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 900 2800 0 0 {name=M35 W=2 L=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 920 2770 0 0 {name=p186 lab=VREG_PULL}
C {devices/lab_pin.sym} 880 2800 0 0 {name=p187 lab=DISCHARGE}
C {devices/lab_pin.sym} 920 2830 0 0 {name=p188 lab=VSS}
C {devices/lab_pin.sym} 920 2800 0 0 {name=p189 lab=VSS}
T {twice m33, stronger makes the pass-alone loop swing vreg to vss at ss_cold} 940 2830 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 2800 0 0 {name=M36 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1520 2770 0 0 {name=p190 lab=VREG}
C {devices/lab_pin.sym} 1480 2800 0 0 {name=p191 lab=BLEED_ON}
C {devices/lab_pin.sym} 1520 2830 0 0 {name=p192 lab=VREG_PULL}
C {devices/lab_pin.sym} 1520 2800 0 0 {name=p193 lab=VSS}
