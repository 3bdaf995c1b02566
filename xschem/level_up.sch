v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -400 -300 0 0 {name=p1 lab=in}
C {devices/opin.sym} -400 -260 0 0 {name=p2 lab=out}
C {devices/iopin.sym} -400 -220 0 0 {name=p3 lab=vdd}
C {devices/iopin.sym} -400 -180 0 0 {name=p4 lab=vddl}
C {devices/iopin.sym} -400 -140 0 0 {name=p5 lab=vss}
T {input inverter on vddl} -40 -110 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=M1 W=1.0 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 30 0 0 {name=l1 lab=inb}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 lab=in}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l3 lab=vddl}
C {devices/lab_pin.sym} 20 0 0 0 {name=l4 lab=vddl}
C {sky130_fd_pr/nfet_01v8.sym} 240 0 0 0 {name=M2 W=0.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 260 -30 0 0 {name=l5 lab=inb}
C {devices/lab_pin.sym} 220 0 0 0 {name=l6 lab=in}
C {devices/lab_pin.sym} 260 30 0 0 {name=l7 lab=vss}
C {devices/lab_pin.sym} 260 0 0 0 {name=l8 lab=vss}
T {pull-downs beat the pmos at low vddl} 440 -110 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 480 0 0 0 {name=M3 W=2.0 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 500 -30 0 0 {name=l9 lab=nb}
C {devices/lab_pin.sym} 460 0 0 0 {name=l10 lab=in}
C {devices/lab_pin.sym} 500 30 0 0 {name=l11 lab=vss}
C {devices/lab_pin.sym} 500 0 0 0 {name=l12 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 720 0 0 0 {name=M4 W=1.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 740 -30 0 0 {name=l13 lab=na}
C {devices/lab_pin.sym} 700 0 0 0 {name=l14 lab=inb}
C {devices/lab_pin.sym} 740 30 0 0 {name=l15 lab=vss}
C {devices/lab_pin.sym} 740 0 0 0 {name=l16 lab=vss}
T {cross-coupled load, the nb side stronger for the falling output} 920 -110 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 960 0 0 0 {name=M5 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 980 30 0 0 {name=l17 lab=nb}
C {devices/lab_pin.sym} 940 0 0 0 {name=l18 lab=na}
C {devices/lab_pin.sym} 980 -30 0 0 {name=l19 lab=vdd}
C {devices/lab_pin.sym} 980 0 0 0 {name=l20 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1200 0 0 0 {name=M6 W=0.42 L=0.35 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 30 0 0 {name=l21 lab=na}
C {devices/lab_pin.sym} 1180 0 0 0 {name=l22 lab=nb}
C {devices/lab_pin.sym} 1220 -30 0 0 {name=l23 lab=vdd}
C {devices/lab_pin.sym} 1220 0 0 0 {name=l24 lab=vdd}
T {output on vdd} -40 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 300 0 0 {name=M7 W=1.0 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 330 0 0 {name=l25 lab=out}
C {devices/lab_pin.sym} -20 300 0 0 {name=l26 lab=nb}
C {devices/lab_pin.sym} 20 270 0 0 {name=l27 lab=vdd}
C {devices/lab_pin.sym} 20 300 0 0 {name=l28 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 240 300 0 0 {name=M8 W=0.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 260 270 0 0 {name=l29 lab=out}
C {devices/lab_pin.sym} 220 300 0 0 {name=l30 lab=nb}
C {devices/lab_pin.sym} 260 330 0 0 {name=l31 lab=vss}
C {devices/lab_pin.sym} 260 300 0 0 {name=l32 lab=vss}
