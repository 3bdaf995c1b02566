v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -400 -300 0 0 {name=p1 lab=vctrl}
C {devices/opin.sym} -400 -260 0 0 {name=p2 lab=vcp}
C {devices/iopin.sym} -400 -220 0 0 {name=p3 lab=vddl}
C {devices/iopin.sym} -400 -180 0 0 {name=p4 lab=vss}
T {half of the cell starve pair, narrower pmos gives the cell pmos 25 % more current so rise equals fall at tt} -40 -480 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 -300 0 0 {name=M1 W=1.5 L=0.25 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -330 0 0 {name=l1 lab=vcp}
C {devices/lab_pin.sym} -20 -300 0 0 {name=l2 lab=vctrl}
C {devices/lab_pin.sym} 20 -270 0 0 {name=l3 lab=vss}
C {devices/lab_pin.sym} 20 -300 0 0 {name=l4 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 -300 0 0 {name=M2 W=6.4 L=0.35 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 220 -330 0 0 {name=l5 lab=vddl}
C {devices/lab_pin.sym} 180 -300 0 0 {name=l6 lab=vcp}
C {devices/lab_pin.sym} 220 -270 0 0 {name=l7 lab=vcp}
C {devices/lab_pin.sym} 220 -300 0 0 {name=l8 lab=vddl}
