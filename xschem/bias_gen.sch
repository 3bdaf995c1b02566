v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -400 -300 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} -400 -260 0 0 {name=p2 lab=vddl_dll}
C {devices/iopin.sym} -400 -220 0 0 {name=p3 lab=vss}
C {devices/opin.sym} -400 -180 0 0 {name=p4 lab=nbias}
C {devices/opin.sym} -400 -140 0 0 {name=p5 lab=pbias}
T {rail current about 10 ua} -40 -480 0 0 0.3 0.3 {}
C {sky130_fd_pr/res_high_po.sym} 0 -300 0 0 {name=R1 W=0.5 L=68 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 -330 0 0 {name=l1 lab=vddl_dll}
C {devices/lab_pin.sym} 0 -270 0 0 {name=l2 lab=nbias}
C {devices/lab_pin.sym} -20 -300 0 0 {name=l3 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 200 -300 0 0 {name=M1 W=2 L=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 -330 0 0 {name=l4 lab=nbias}
C {devices/lab_pin.sym} 180 -300 0 0 {name=l5 lab=nbias}
C {devices/lab_pin.sym} 220 -270 0 0 {name=l6 lab=vss}
C {devices/lab_pin.sym} 220 -300 0 0 {name=l7 lab=vss}
T {pmos unit on vdd} 560 -480 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 -300 0 0 {name=M2 W=2 L=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 -330 0 0 {name=l8 lab=pbias}
C {devices/lab_pin.sym} 580 -300 0 0 {name=l9 lab=nbias}
C {devices/lab_pin.sym} 620 -270 0 0 {name=l10 lab=vss}
C {devices/lab_pin.sym} 620 -300 0 0 {name=l11 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 800 -300 0 0 {name=M3 W=4 L=1 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 820 -330 0 0 {name=l12 lab=vdd}
C {devices/lab_pin.sym} 780 -300 0 0 {name=l13 lab=pbias}
C {devices/lab_pin.sym} 820 -270 0 0 {name=l14 lab=pbias}
C {devices/lab_pin.sym} 820 -300 0 0 {name=l15 lab=vdd}
