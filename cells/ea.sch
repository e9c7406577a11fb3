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
C {devices/opin.sym} -200 80 0 0 {name=p904 lab=OUT}
C {devices/iopin.sym} -200 100 0 0 {name=p905 lab=IBN}
C {devices/ipin.sym} -200 120 0 0 {name=p906 lab=PD}
C {devices/ipin.sym} -200 140 0 0 {name=p907 lab=HOLD}
T {tail mirror} 0 -160 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=M1 W=16 L=16 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 -30 0 0 {name=p1 lab=IBN}
C {devices/lab_pin.sym} -20 0 0 0 {name=p2 lab=IBN}
C {devices/lab_pin.sym} 20 30 0 0 {name=p3 lab=TAIL_REF}
C {devices/lab_pin.sym} 20 0 0 0 {name=p4 lab=VSS}
T {large area and resistor degeneration because tail mismatch reaches the input scaled by itail/gm1} 40 30 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 0 200 0 0 {name=R1 W=1 L=900 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 170 0 0 {name=p5 lab=TAIL_REF}
C {devices/lab_pin.sym} 0 230 0 0 {name=p6 lab=VSS}
C {devices/lab_pin.sym} -20 200 0 0 {name=p7 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 300 0 0 0 {name=M2 W=16 L=16 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 320 -30 0 0 {name=p8 lab=SOURCE_P}
C {devices/lab_pin.sym} 280 0 0 0 {name=p9 lab=IBN}
C {devices/lab_pin.sym} 320 30 0 0 {name=p10 lab=TAIL_P}
C {devices/lab_pin.sym} 320 0 0 0 {name=p11 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 300 200 0 0 {name=R2 W=1 L=900 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 300 170 0 0 {name=p12 lab=TAIL_P}
C {devices/lab_pin.sym} 300 230 0 0 {name=p13 lab=VSS}
C {devices/lab_pin.sym} 280 200 0 0 {name=p14 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 600 0 0 0 {name=M3 W=16 L=16 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 620 -30 0 0 {name=p15 lab=SOURCE_N}
C {devices/lab_pin.sym} 580 0 0 0 {name=p16 lab=IBN}
C {devices/lab_pin.sym} 620 30 0 0 {name=p17 lab=TAIL_N}
C {devices/lab_pin.sym} 620 0 0 0 {name=p18 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 600 200 0 0 {name=R3 W=1 L=900 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 600 170 0 0 {name=p19 lab=TAIL_N}
C {devices/lab_pin.sym} 600 230 0 0 {name=p20 lab=VSS}
C {devices/lab_pin.sym} 580 200 0 0 {name=p21 lab=VSS}
T {degenerated input pair} 1000 -160 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 0 0 0 {name=M4 W=40 L=2 nf=4 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1020 -30 0 0 {name=p22 lab=STAGE1}
C {devices/lab_pin.sym} 980 0 0 0 {name=p23 lab=FB}
C {devices/lab_pin.sym} 1020 30 0 0 {name=p24 lab=SOURCE_P}
C {devices/lab_pin.sym} 1020 0 0 0 {name=p25 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1300 0 0 0 {name=M5 W=40 L=2 nf=4 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1320 -30 0 0 {name=p26 lab=MIRROR}
C {devices/lab_pin.sym} 1280 0 0 0 {name=p27 lab=REFSS}
C {devices/lab_pin.sym} 1320 30 0 0 {name=p28 lab=SOURCE_N}
C {devices/lab_pin.sym} 1320 0 0 0 {name=p29 lab=VSS}
C {sky130_fd_pr/res_xhigh_po.sym} 1600 0 0 0 {name=R4 W=0.69 L=500 model=res_xhigh_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1600 -30 0 0 {name=p30 lab=SOURCE_P}
C {devices/lab_pin.sym} 1600 30 0 0 {name=p31 lab=SOURCE_N}
C {devices/lab_pin.sym} 1580 0 0 0 {name=p32 lab=VSS}
T {sets gm1 near 2 / r4, so gm1 x rz tracks the resistor corner} 1620 30 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1800 0 0 0 {name=M6 W=20 L=0.35 nf=2 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1820 -30 0 0 {name=p33 lab=SOURCE_P}
C {devices/lab_pin.sym} 1780 0 0 0 {name=p34 lab=SOURCE_P}
C {devices/lab_pin.sym} 1820 30 0 0 {name=p35 lab=SOURCE_N}
C {devices/lab_pin.sym} 1820 0 0 0 {name=p36 lab=VSS}
T {conducts only for large steps, so more of the tail steers and out slews faster} 1840 30 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2100 0 0 0 {name=M7 W=20 L=0.35 nf=2 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2120 -30 0 0 {name=p37 lab=SOURCE_N}
C {devices/lab_pin.sym} 2080 0 0 0 {name=p38 lab=SOURCE_N}
C {devices/lab_pin.sym} 2120 30 0 0 {name=p39 lab=SOURCE_P}
C {devices/lab_pin.sym} 2120 0 0 0 {name=p40 lab=VSS}
T {degenerated load} 0 400 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 0 560 0 0 {name=R5 W=1 L=580 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 530 0 0 {name=p41 lab=VDD}
C {devices/lab_pin.sym} 0 590 0 0 {name=p42 lab=LOAD_N}
C {devices/lab_pin.sym} -20 560 0 0 {name=p43 lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 760 0 0 {name=M8 W=96 L=6 nf=6 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 730 0 0 {name=p44 lab=LOAD_N}
C {devices/lab_pin.sym} -20 760 0 0 {name=p45 lab=MIRROR}
C {devices/lab_pin.sym} 20 790 0 0 {name=p46 lab=MIRROR}
C {devices/lab_pin.sym} 20 760 0 0 {name=p47 lab=VDD}
T {lvt for headroom at 1.62 v, area and degeneration for offset} 40 790 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 300 560 0 0 {name=R6 W=1 L=580 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 300 530 0 0 {name=p48 lab=VDD}
C {devices/lab_pin.sym} 300 590 0 0 {name=p49 lab=LOAD_P}
C {devices/lab_pin.sym} 280 560 0 0 {name=p50 lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 300 760 0 0 {name=M9 W=96 L=6 nf=6 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 320 730 0 0 {name=p51 lab=LOAD_P}
C {devices/lab_pin.sym} 280 760 0 0 {name=p52 lab=MIRROR}
C {devices/lab_pin.sym} 320 790 0 0 {name=p53 lab=STAGE1}
C {devices/lab_pin.sym} 320 760 0 0 {name=p54 lab=VDD}
T {sink current copy} 700 400 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 700 560 0 0 {name=R7 W=1 L=1160 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 700 530 0 0 {name=p55 lab=VDD}
C {devices/lab_pin.sym} 700 590 0 0 {name=p56 lab=COPY}
C {devices/lab_pin.sym} 680 560 0 0 {name=p57 lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 700 760 0 0 {name=M10 W=32 L=4 nf=2 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 720 730 0 0 {name=p58 lab=COPY}
C {devices/lab_pin.sym} 680 760 0 0 {name=p59 lab=MIRROR}
C {devices/lab_pin.sym} 720 790 0 0 {name=p60 lab=SINK}
C {devices/lab_pin.sym} 720 760 0 0 {name=p61 lab=VDD}
T {half the load current, so the sink follows the refss side and pulls out harder when out falls} 740 790 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 760 0 0 {name=M11 W=2 L=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1020 730 0 0 {name=p62 lab=SINK}
C {devices/lab_pin.sym} 980 760 0 0 {name=p63 lab=SINK}
C {devices/lab_pin.sym} 1020 790 0 0 {name=p64 lab=VSS}
C {devices/lab_pin.sym} 1020 760 0 0 {name=p65 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1300 760 0 0 {name=M12 W=2 L=2 nf=1 mult=3 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1320 730 0 0 {name=p66 lab=OUT}
C {devices/lab_pin.sym} 1280 760 0 0 {name=p67 lab=SINK}
C {devices/lab_pin.sym} 1320 790 0 0 {name=p68 lab=VSS}
C {devices/lab_pin.sym} 1320 760 0 0 {name=p69 lab=VSS}
T {output stage and compensation} 1700 400 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1700 760 0 0 {name=M13 W=6 L=2 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1720 730 0 0 {name=p70 lab=VDD}
C {devices/lab_pin.sym} 1680 760 0 0 {name=p71 lab=STAGE1}
C {devices/lab_pin.sym} 1720 790 0 0 {name=p72 lab=OUT}
C {devices/lab_pin.sym} 1720 760 0 0 {name=p73 lab=VDD}
T {sized so that stage1 sits near the mirror voltage at balance} 1740 790 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2000 760 0 0 {name=C1 model=cap_mim_m3_1 W=26.5 L=26.5 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2000 730 0 0 {name=p74 lab=STAGE1}
C {devices/lab_pin.sym} 2000 790 0 0 {name=p75 lab=COMP}
T {cc, about 1.4 pf} 2020 790 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_xhigh_po.sym} 2300 760 0 0 {name=R8 W=0.69 L=475 model=res_xhigh_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2300 730 0 0 {name=p76 lab=COMP}
C {devices/lab_pin.sym} 2300 790 0 0 {name=p77 lab=OUT}
C {devices/lab_pin.sym} 2280 760 0 0 {name=p78 lab=VSS}
T {rz, about 1.5 mohm, zero near 75 khz with c1} 2320 790 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2600 760 0 0 {name=C2 model=cap_mim_m3_1 W=6 L=6 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2600 730 0 0 {name=p79 lab=COMP}
C {devices/lab_pin.sym} 2600 790 0 0 {name=p80 lab=OUT}
T {about 70 ff across rz, damps the local loop through rz and rolls the mid-band gain off near 1 mhz} 2620 790 0 0 0.2 0.2 {}
T {power down} 0 1000 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1160 0 0 {name=M14 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 1130 0 0 {name=p81 lab=VDD}
C {devices/lab_pin.sym} -20 1160 0 0 {name=p82 lab=PD}
C {devices/lab_pin.sym} 20 1190 0 0 {name=p83 lab=NOR_MID}
C {devices/lab_pin.sym} 20 1160 0 0 {name=p84 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 0 1320 0 0 {name=M15 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 1290 0 0 {name=p85 lab=OFF_B}
C {devices/lab_pin.sym} -20 1320 0 0 {name=p86 lab=PD}
C {devices/lab_pin.sym} 20 1350 0 0 {name=p87 lab=VSS}
C {devices/lab_pin.sym} 20 1320 0 0 {name=p88 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 300 1160 0 0 {name=M16 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 320 1130 0 0 {name=p89 lab=IBN}
C {devices/lab_pin.sym} 280 1160 0 0 {name=p90 lab=OFF}
C {devices/lab_pin.sym} 320 1190 0 0 {name=p91 lab=VSS}
C {devices/lab_pin.sym} 320 1160 0 0 {name=p92 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 600 1160 0 0 {name=M17 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 620 1130 0 0 {name=p93 lab=SINK}
C {devices/lab_pin.sym} 580 1160 0 0 {name=p94 lab=OFF}
C {devices/lab_pin.sym} 620 1190 0 0 {name=p95 lab=VSS}
C {devices/lab_pin.sym} 620 1160 0 0 {name=p96 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 900 1160 0 0 {name=M18 W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 920 1130 0 0 {name=p97 lab=VDD}
C {devices/lab_pin.sym} 880 1160 0 0 {name=p98 lab=OFF_B}
C {devices/lab_pin.sym} 920 1190 0 0 {name=p99 lab=STAGE1}
C {devices/lab_pin.sym} 920 1160 0 0 {name=p100 lab=VDD}
T {stage1 goes high, not low, because a low stage1 drains the floating pair through m4} 940 1190 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1300 1160 0 0 {name=M19 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1320 1130 0 0 {name=p101 lab=VDD}
C {devices/lab_pin.sym} 1280 1160 0 0 {name=p102 lab=HOLD_B}
C {devices/lab_pin.sym} 1320 1190 0 0 {name=p103 lab=OUT}
C {devices/lab_pin.sym} 1320 1160 0 0 {name=p104 lab=VDD}
T {hold: pass held off between PD release and RUN} 0 1440 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1560 0 0 {name=M20 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 1530 0 0 {name=qM20a lab=NOR_MID}
C {devices/lab_pin.sym} -20 1560 0 0 {name=qM20b lab=HOLD}
C {devices/lab_pin.sym} 20 1590 0 0 {name=qM20c lab=OFF_B}
C {devices/lab_pin.sym} 20 1560 0 0 {name=qM20d lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 300 1560 0 0 {name=M21 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 320 1530 0 0 {name=qM21a lab=OFF_B}
C {devices/lab_pin.sym} 280 1560 0 0 {name=qM21b lab=HOLD}
C {devices/lab_pin.sym} 320 1590 0 0 {name=qM21c lab=VSS}
C {devices/lab_pin.sym} 320 1560 0 0 {name=qM21d lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 600 1560 0 0 {name=M22 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 620 1530 0 0 {name=qM22a lab=VDD}
C {devices/lab_pin.sym} 580 1560 0 0 {name=qM22b lab=OFF_B}
C {devices/lab_pin.sym} 620 1590 0 0 {name=qM22c lab=OFF}
C {devices/lab_pin.sym} 620 1560 0 0 {name=qM22d lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 600 1720 0 0 {name=M23 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 620 1690 0 0 {name=qM23a lab=OFF}
C {devices/lab_pin.sym} 580 1720 0 0 {name=qM23b lab=OFF_B}
C {devices/lab_pin.sym} 620 1750 0 0 {name=qM23c lab=VSS}
C {devices/lab_pin.sym} 620 1720 0 0 {name=qM23d lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 900 1560 0 0 {name=M24 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 920 1530 0 0 {name=qM24a lab=VDD}
C {devices/lab_pin.sym} 880 1560 0 0 {name=qM24b lab=HOLD}
C {devices/lab_pin.sym} 920 1590 0 0 {name=qM24c lab=HOLD_B}
C {devices/lab_pin.sym} 920 1560 0 0 {name=qM24d lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 900 1720 0 0 {name=M25 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 920 1690 0 0 {name=qM25a lab=HOLD_B}
C {devices/lab_pin.sym} 880 1720 0 0 {name=qM25b lab=HOLD}
C {devices/lab_pin.sym} 920 1750 0 0 {name=qM25c lab=VSS}
C {devices/lab_pin.sym} 920 1720 0 0 {name=qM25d lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1300 1560 0 0 {name=M26 W=0.84 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1320 1530 0 0 {name=qM26a lab=OUT}
C {devices/lab_pin.sym} 1280 1560 0 0 {name=qM26b lab=PD}
C {devices/lab_pin.sym} 1320 1590 0 0 {name=qM26c lab=VSS}
C {devices/lab_pin.sym} 1320 1560 0 0 {name=qM26d lab=VSS}
T {pd pulls out low, so the pass device holds vreg at vdd and the pump rests asymmetric} 1340 1590 0 0 0.2 0.2 {}
