v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -600 -560 0 0 {name=p1 lab=in}
C {devices/opin.sym} -600 -520 0 0 {name=p2 lab=out}
C {devices/iopin.sym} -600 -480 0 0 {name=p3 lab=vdd}
C {devices/iopin.sym} -600 -440 0 0 {name=p4 lab=vddl}
C {devices/iopin.sym} -600 -400 0 0 {name=p5 lab=vss}
T {complement on vddl, cross-coupled pair on vdd} -40 -120 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=M1 W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l1 lab=vddl}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 lab=in}
C {devices/lab_pin.sym} 20 30 0 0 {name=l3 lab=inb}
C {devices/lab_pin.sym} 20 0 0 0 {name=l4 lab=vddl}
T {minimum, keeps the flag load light} -40 60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 240 0 0 0 {name=M2 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 260 -30 0 0 {name=l5 lab=inb}
C {devices/lab_pin.sym} 220 0 0 0 {name=l6 lab=in}
C {devices/lab_pin.sym} 260 30 0 0 {name=l7 lab=vss}
C {devices/lab_pin.sym} 260 0 0 0 {name=l8 lab=vss}
T {minimum, keeps the flag load light} 200 60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 480 0 0 0 {name=M3 W=0.64 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 500 -30 0 0 {name=l9 lab=outb}
C {devices/lab_pin.sym} 460 0 0 0 {name=l10 lab=in}
C {devices/lab_pin.sym} 500 30 0 0 {name=l11 lab=vss}
C {devices/lab_pin.sym} 500 0 0 0 {name=l12 lab=vss}
T {beats the pmos at 1.05 v gate} 440 60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 720 0 0 0 {name=M4 W=0.64 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 740 -30 0 0 {name=l13 lab=out}
C {devices/lab_pin.sym} 700 0 0 0 {name=l14 lab=inb}
C {devices/lab_pin.sym} 740 30 0 0 {name=l15 lab=vss}
C {devices/lab_pin.sym} 740 0 0 0 {name=l16 lab=vss}
T {beats the pmos at 1.05 v gate} 680 60 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 960 0 0 0 {name=M5 W=0.42 L=0.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 980 -30 0 0 {name=l17 lab=vdd}
C {devices/lab_pin.sym} 940 0 0 0 {name=l18 lab=out}
C {devices/lab_pin.sym} 980 30 0 0 {name=l19 lab=outb}
C {devices/lab_pin.sym} 980 0 0 0 {name=l20 lab=vdd}
T {long, weak against the pulldowns} 920 60 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 0 0 0 {name=M6 W=0.42 L=0.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 -30 0 0 {name=l21 lab=vdd}
C {devices/lab_pin.sym} 1180 0 0 0 {name=l22 lab=outb}
C {devices/lab_pin.sym} 1220 30 0 0 {name=l23 lab=out}
C {devices/lab_pin.sym} 1220 0 0 0 {name=l24 lab=vdd}
T {long, weak against the pulldowns} 1160 60 0 0 0.2 0.2 {}
