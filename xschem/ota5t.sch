v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -400 -300 0 0 {name=p1 lab=inp}
C {devices/opin.sym} -400 -260 0 0 {name=p2 lab=out}
C {devices/ipin.sym} -400 -220 0 0 {name=p3 lab=tail}
C {devices/iopin.sym} -400 -180 0 0 {name=p4 lab=vdd}
C {devices/iopin.sym} -400 -140 0 0 {name=p5 lab=vss}
T {lvt pair for input range down to 0.7 v} -40 -480 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 -300 0 0 {name=M1 W=2 L=0.5 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 -330 0 0 {name=l1 lab=d1}
C {devices/lab_pin.sym} -20 -300 0 0 {name=l2 lab=inp}
C {devices/lab_pin.sym} 20 -270 0 0 {name=l3 lab=tl}
C {devices/lab_pin.sym} 20 -300 0 0 {name=l4 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 200 -300 0 0 {name=M2 W=2 L=0.5 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 220 -330 0 0 {name=l5 lab=out}
C {devices/lab_pin.sym} 180 -300 0 0 {name=l6 lab=out}
C {devices/lab_pin.sym} 220 -270 0 0 {name=l7 lab=tl}
C {devices/lab_pin.sym} 220 -300 0 0 {name=l8 lab=vss}
T {lvt mirror load, keeps the output range up to 1.2 v at vdd 1.62 v} 560 -480 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 600 -300 0 0 {name=M3 W=2 L=0.5 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 620 -330 0 0 {name=l9 lab=vdd}
C {devices/lab_pin.sym} 580 -300 0 0 {name=l10 lab=d1}
C {devices/lab_pin.sym} 620 -270 0 0 {name=l11 lab=d1}
C {devices/lab_pin.sym} 620 -300 0 0 {name=l12 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 800 -300 0 0 {name=M4 W=2 L=0.5 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 820 -330 0 0 {name=l13 lab=vdd}
C {devices/lab_pin.sym} 780 -300 0 0 {name=l14 lab=d1}
C {devices/lab_pin.sym} 820 -270 0 0 {name=l15 lab=out}
C {devices/lab_pin.sym} 820 -300 0 0 {name=l16 lab=vdd}
T {tail at three units, more than the pump step on vbuf} 1160 -480 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 -300 0 0 {name=M5 W=6 L=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 -330 0 0 {name=l17 lab=tl}
C {devices/lab_pin.sym} 1180 -300 0 0 {name=l18 lab=tail}
C {devices/lab_pin.sym} 1220 -270 0 0 {name=l19 lab=vss}
C {devices/lab_pin.sym} 1220 -300 0 0 {name=l20 lab=vss}
