v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -400 40 0 0 {name=p1001 lab=VOUT}
C {devices/iopin.sym} -400 80 0 0 {name=p1002 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 0 0 0 {name=C model=cap_mim_m3_1 W=30 L=30 MF=22 spiceprefix=X}
C {devices/lab_pin.sym} 0 -30 0 0 {name=p1 lab=VOUT}
C {devices/lab_pin.sym} 0 30 0 0 {name=p2 lab=VSS}
T {22 x 30 um square (largest legal mim), 40 pf} 40 20 0 0 0.2 0.2 {}
