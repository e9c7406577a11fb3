v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -400 40 0 0 {name=p1001 lab=CK}
C {devices/opin.sym} -400 80 0 0 {name=p1002 lab=BP1}
C {devices/opin.sym} -400 120 0 0 {name=p1003 lab=BP2}
C {devices/iopin.sym} -400 160 0 0 {name=p1004 lab=VREG}
C {devices/iopin.sym} -400 200 0 0 {name=p1005 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=MP0 W=2 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 30 0 0 {name=p1 lab=A1}
C {devices/lab_pin.sym} -20 0 0 0 {name=p2 lab=CK}
C {devices/lab_pin.sym} 20 -30 0 0 {name=p3 lab=VREG}
C {devices/lab_pin.sym} 20 0 0 0 {name=p4 lab=VREG}
C {sky130_fd_pr/nfet_01v8.sym} 0 200 0 0 {name=MN0 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 170 0 0 {name=p5 lab=A1}
C {devices/lab_pin.sym} -20 200 0 0 {name=p6 lab=CK}
C {devices/lab_pin.sym} 20 230 0 0 {name=p7 lab=VSS}
C {devices/lab_pin.sym} 20 200 0 0 {name=p8 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 300 0 0 0 {name=MP1 W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 320 30 0 0 {name=p9 lab=A2}
C {devices/lab_pin.sym} 280 0 0 0 {name=p10 lab=A1}
C {devices/lab_pin.sym} 320 -30 0 0 {name=p11 lab=VREG}
C {devices/lab_pin.sym} 320 0 0 0 {name=p12 lab=VREG}
C {sky130_fd_pr/nfet_01v8.sym} 300 200 0 0 {name=MN1 W=0.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 320 170 0 0 {name=p13 lab=A2}
C {devices/lab_pin.sym} 280 200 0 0 {name=p14 lab=A1}
C {devices/lab_pin.sym} 320 230 0 0 {name=p15 lab=VSS}
C {devices/lab_pin.sym} 320 200 0 0 {name=p16 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 600 0 0 0 {name=MP2 W=2 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 620 30 0 0 {name=p17 lab=A3}
C {devices/lab_pin.sym} 580 0 0 0 {name=p18 lab=A2}
C {devices/lab_pin.sym} 620 -30 0 0 {name=p19 lab=VREG}
C {devices/lab_pin.sym} 620 0 0 0 {name=p20 lab=VREG}
C {sky130_fd_pr/nfet_01v8.sym} 600 200 0 0 {name=MN2 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 620 170 0 0 {name=p21 lab=A3}
C {devices/lab_pin.sym} 580 200 0 0 {name=p22 lab=A2}
C {devices/lab_pin.sym} 620 230 0 0 {name=p23 lab=VSS}
C {devices/lab_pin.sym} 620 200 0 0 {name=p24 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 900 0 0 0 {name=MP3 W=8 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 920 30 0 0 {name=p25 lab=BP1}
C {devices/lab_pin.sym} 880 0 0 0 {name=p26 lab=A3}
C {devices/lab_pin.sym} 920 -30 0 0 {name=p27 lab=VREG}
C {devices/lab_pin.sym} 920 0 0 0 {name=p28 lab=VREG}
C {sky130_fd_pr/nfet_01v8.sym} 900 200 0 0 {name=MN3 W=4 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 920 170 0 0 {name=p29 lab=BP1}
C {devices/lab_pin.sym} 880 200 0 0 {name=p30 lab=A3}
C {devices/lab_pin.sym} 920 230 0 0 {name=p31 lab=VSS}
C {devices/lab_pin.sym} 920 200 0 0 {name=p32 lab=VSS}
T {last stage 4/8 um: plate edges near 0.17 ns at ss_cold} 960 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 500 0 0 {name=MNT W=0.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 320 470 0 0 {name=p33 lab=A1}
C {devices/lab_pin.sym} 280 500 0 0 {name=p34 lab=VREG}
C {devices/lab_pin.sym} 320 530 0 0 {name=p35 lab=B2}
C {devices/lab_pin.sym} 320 500 0 0 {name=p36 lab=VSS}
T {always-on gate stands in for one inverter delay} 360 520 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 700 0 0 {name=MPT W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 320 730 0 0 {name=p37 lab=A1}
C {devices/lab_pin.sym} 280 700 0 0 {name=p38 lab=VSS}
C {devices/lab_pin.sym} 320 670 0 0 {name=p39 lab=B2}
C {devices/lab_pin.sym} 320 700 0 0 {name=p40 lab=VREG}
C {sky130_fd_pr/pfet_01v8.sym} 600 500 0 0 {name=MP5 W=2 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 620 530 0 0 {name=p41 lab=B3}
C {devices/lab_pin.sym} 580 500 0 0 {name=p42 lab=B2}
C {devices/lab_pin.sym} 620 470 0 0 {name=p43 lab=VREG}
C {devices/lab_pin.sym} 620 500 0 0 {name=p44 lab=VREG}
C {sky130_fd_pr/nfet_01v8.sym} 600 700 0 0 {name=MN5 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 620 670 0 0 {name=p45 lab=B3}
C {devices/lab_pin.sym} 580 700 0 0 {name=p46 lab=B2}
C {devices/lab_pin.sym} 620 730 0 0 {name=p47 lab=VSS}
C {devices/lab_pin.sym} 620 700 0 0 {name=p48 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 900 500 0 0 {name=MP6 W=8 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 920 530 0 0 {name=p49 lab=BP2}
C {devices/lab_pin.sym} 880 500 0 0 {name=p50 lab=B3}
C {devices/lab_pin.sym} 920 470 0 0 {name=p51 lab=VREG}
C {devices/lab_pin.sym} 920 500 0 0 {name=p52 lab=VREG}
C {sky130_fd_pr/nfet_01v8.sym} 900 700 0 0 {name=MN6 W=4 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 920 670 0 0 {name=p53 lab=BP2}
C {devices/lab_pin.sym} 880 700 0 0 {name=p54 lab=B3}
C {devices/lab_pin.sym} 920 730 0 0 {name=p55 lab=VSS}
C {devices/lab_pin.sym} 920 700 0 0 {name=p56 lab=VSS}
T {keepers at l = 1 um so the first stage wins at ss_cold} 60 1100 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1000 0 0 {name=MPK1 W=0.42 L=1.0 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 1030 0 0 {name=p57 lab=B2}
C {devices/lab_pin.sym} -20 1000 0 0 {name=p58 lab=A2}
C {devices/lab_pin.sym} 20 970 0 0 {name=p59 lab=VREG}
C {devices/lab_pin.sym} 20 1000 0 0 {name=p60 lab=VREG}
C {sky130_fd_pr/nfet_01v8.sym} 0 1200 0 0 {name=MNK1 W=0.42 L=1.0 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 1170 0 0 {name=p61 lab=B2}
C {devices/lab_pin.sym} -20 1200 0 0 {name=p62 lab=A2}
C {devices/lab_pin.sym} 20 1230 0 0 {name=p63 lab=VSS}
C {devices/lab_pin.sym} 20 1200 0 0 {name=p64 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 300 1000 0 0 {name=MPK2 W=0.42 L=1.0 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 320 1030 0 0 {name=p65 lab=A2}
C {devices/lab_pin.sym} 280 1000 0 0 {name=p66 lab=B2}
C {devices/lab_pin.sym} 320 970 0 0 {name=p67 lab=VREG}
C {devices/lab_pin.sym} 320 1000 0 0 {name=p68 lab=VREG}
C {sky130_fd_pr/nfet_01v8.sym} 300 1200 0 0 {name=MNK2 W=0.42 L=1.0 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 320 1170 0 0 {name=p69 lab=A2}
C {devices/lab_pin.sym} 280 1200 0 0 {name=p70 lab=B2}
C {devices/lab_pin.sym} 320 1230 0 0 {name=p71 lab=VSS}
C {devices/lab_pin.sym} 320 1200 0 0 {name=p72 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 600 1000 0 0 {name=MPK3 W=0.42 L=1.0 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 620 1030 0 0 {name=p73 lab=B3}
C {devices/lab_pin.sym} 580 1000 0 0 {name=p74 lab=A3}
C {devices/lab_pin.sym} 620 970 0 0 {name=p75 lab=VREG}
C {devices/lab_pin.sym} 620 1000 0 0 {name=p76 lab=VREG}
C {sky130_fd_pr/nfet_01v8.sym} 600 1200 0 0 {name=MNK3 W=0.42 L=1.0 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 620 1170 0 0 {name=p77 lab=B3}
C {devices/lab_pin.sym} 580 1200 0 0 {name=p78 lab=A3}
C {devices/lab_pin.sym} 620 1230 0 0 {name=p79 lab=VSS}
C {devices/lab_pin.sym} 620 1200 0 0 {name=p80 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 900 1000 0 0 {name=MPK4 W=0.42 L=1.0 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 920 1030 0 0 {name=p81 lab=A3}
C {devices/lab_pin.sym} 880 1000 0 0 {name=p82 lab=B3}
C {devices/lab_pin.sym} 920 970 0 0 {name=p83 lab=VREG}
C {devices/lab_pin.sym} 920 1000 0 0 {name=p84 lab=VREG}
C {sky130_fd_pr/nfet_01v8.sym} 900 1200 0 0 {name=MNK4 W=0.42 L=1.0 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 920 1170 0 0 {name=p85 lab=A3}
C {devices/lab_pin.sym} 880 1200 0 0 {name=p86 lab=B3}
C {devices/lab_pin.sym} 920 1230 0 0 {name=p87 lab=VSS}
C {devices/lab_pin.sym} 920 1200 0 0 {name=p88 lab=VSS}
