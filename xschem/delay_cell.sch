v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -400 -300 0 0 {name=p1 lab=in}
C {devices/opin.sym} -400 -260 0 0 {name=p2 lab=out}
C {devices/ipin.sym} -400 -220 0 0 {name=p3 lab=vcn}
C {devices/ipin.sym} -400 -180 0 0 {name=p4 lab=vcp}
C {devices/iopin.sym} -400 -140 0 0 {name=p5 lab=vddl}
C {devices/iopin.sym} -400 -100 0 0 {name=p6 lab=vss}
T {starve devices, sized for 195 ps near vctrl 0.9 v and under 5 ns at slow_cold} -40 -480 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 -300 0 0 {name=M1 W=16 L=0.35 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 -330 0 0 {name=l1 lab=vddl}
C {devices/lab_pin.sym} -20 -300 0 0 {name=l2 lab=vcp}
C {devices/lab_pin.sym} 20 -270 0 0 {name=l3 lab=top}
C {devices/lab_pin.sym} 20 -300 0 0 {name=l4 lab=vddl}
C {sky130_fd_pr/nfet_01v8.sym} 200 -300 0 0 {name=M4 W=3 L=0.25 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 -330 0 0 {name=l5 lab=bot}
C {devices/lab_pin.sym} 180 -300 0 0 {name=l6 lab=vcn}
C {devices/lab_pin.sym} 220 -270 0 0 {name=l7 lab=vss}
C {devices/lab_pin.sym} 220 -300 0 0 {name=l8 lab=vss}
T {lvt inverter so the line is short enough at slow_cold, nmos width sets rise equal to fall} 560 -480 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 600 -300 0 0 {name=M2 W=3.5 L=0.35 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 620 -330 0 0 {name=l9 lab=top}
C {devices/lab_pin.sym} 580 -300 0 0 {name=l10 lab=in}
C {devices/lab_pin.sym} 620 -270 0 0 {name=l11 lab=out}
C {devices/lab_pin.sym} 620 -300 0 0 {name=l12 lab=vddl}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 800 -300 0 0 {name=M3 W=2.5 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 820 -330 0 0 {name=l13 lab=out}
C {devices/lab_pin.sym} 780 -300 0 0 {name=l14 lab=in}
C {devices/lab_pin.sym} 820 -270 0 0 {name=l15 lab=bot}
C {devices/lab_pin.sym} 820 -300 0 0 {name=l16 lab=vss}
