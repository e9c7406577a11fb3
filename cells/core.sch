v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -400 40 0 0 {name=p1001 lab=CK}
C {devices/ipin.sym} -400 80 0 0 {name=p1002 lab=NG}
C {devices/iopin.sym} -400 120 0 0 {name=p1003 lab=VREG}
C {devices/iopin.sym} -400 160 0 0 {name=p1004 lab=VOUT}
C {devices/iopin.sym} -400 200 0 0 {name=p1005 lab=VDD}
C {devices/iopin.sym} -400 240 0 0 {name=p1006 lab=VSS}
C {cells/drivers.sym} 0 0 0 0 {name=xdrivers}
C {devices/lab_pin.sym} -100 20 0 0 {name=l1 lab=CK}
C {devices/lab_pin.sym} -100 40 0 0 {name=l2 lab=BP1}
C {devices/lab_pin.sym} -100 60 0 0 {name=l3 lab=BP2}
C {devices/lab_pin.sym} -100 80 0 0 {name=l4 lab=VREG}
C {devices/lab_pin.sym} -100 100 0 0 {name=l5 lab=VSS}
C {cells/doubler.sym} 400 0 0 0 {name=xdoubler}
C {devices/lab_pin.sym} 300 20 0 0 {name=l6 lab=VREG}
C {devices/lab_pin.sym} 300 40 0 0 {name=l7 lab=VOUT}
C {devices/lab_pin.sym} 300 60 0 0 {name=l8 lab=BP1}
C {devices/lab_pin.sym} 300 80 0 0 {name=l9 lab=BP2}
C {devices/lab_pin.sym} 300 100 0 0 {name=l10 lab=VDD}
C {devices/lab_pin.sym} 300 120 0 0 {name=l11 lab=VSS}
C {cells/pass.sym} 800 0 0 0 {name=xpass}
C {devices/lab_pin.sym} 700 20 0 0 {name=l12 lab=VDD}
C {devices/lab_pin.sym} 700 40 0 0 {name=l13 lab=NG}
C {devices/lab_pin.sym} 700 60 0 0 {name=l14 lab=VREG}
C {devices/lab_pin.sym} 700 80 0 0 {name=l15 lab=VSS}
