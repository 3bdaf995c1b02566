v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -400 -300 0 0 {name=p1 lab=clk}
C {devices/opin.sym} -400 -260 0 0 {name=p2 lab=clk_l}
C {devices/opin.sym} -400 -220 0 0 {name=p3 lab=clk_cnt}
C {devices/iopin.sym} -400 -180 0 0 {name=p4 lab=vdd}
C {devices/iopin.sym} -400 -140 0 0 {name=p5 lab=vddl}
C {devices/iopin.sym} -400 -100 0 0 {name=p6 lab=vss}
T {input stage as hit_buf} -40 -410 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -300 0 0 {name=M1 W=2 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -330 0 0 {name=l1 lab=vdd}
C {devices/lab_pin.sym} -20 -300 0 0 {name=l2 lab=clk}
C {devices/lab_pin.sym} 20 -270 0 0 {name=l3 lab=clkb}
C {devices/lab_pin.sym} 20 -300 0 0 {name=l4 lab=vdd}
T {input stage as hit_buf} 160 -410 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 -300 0 0 {name=M2 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 -330 0 0 {name=l5 lab=clkb}
C {devices/lab_pin.sym} 180 -300 0 0 {name=l6 lab=clk}
C {devices/lab_pin.sym} 220 -270 0 0 {name=l7 lab=vss}
C {devices/lab_pin.sym} 220 -300 0 0 {name=l8 lab=vss}
T {level down, small load on clkb} 360 -410 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 -300 0 0 {name=M3 W=2 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 -330 0 0 {name=l9 lab=vddl}
C {devices/lab_pin.sym} 380 -300 0 0 {name=l10 lab=clkb}
C {devices/lab_pin.sym} 420 -270 0 0 {name=l11 lab=clkm}
C {devices/lab_pin.sym} 420 -300 0 0 {name=l12 lab=vddl}
T {level down, small load on clkb} 560 -410 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 -300 0 0 {name=M4 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 -330 0 0 {name=l13 lab=clkm}
C {devices/lab_pin.sym} 580 -300 0 0 {name=l14 lab=clkb}
C {devices/lab_pin.sym} 620 -270 0 0 {name=l15 lab=vss}
C {devices/lab_pin.sym} 620 -300 0 0 {name=l16 lab=vss}
T {drives the input dummy only} 760 -410 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 -300 0 0 {name=M7 W=4 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 -330 0 0 {name=l17 lab=vddl}
C {devices/lab_pin.sym} 780 -300 0 0 {name=l18 lab=clkm}
C {devices/lab_pin.sym} 820 -270 0 0 {name=l19 lab=clk_l}
C {devices/lab_pin.sym} 820 -300 0 0 {name=l20 lab=vddl}
T {drives the input dummy only} 960 -410 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 -300 0 0 {name=M8 W=2 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1020 -330 0 0 {name=l21 lab=clk_l}
C {devices/lab_pin.sym} 980 -300 0 0 {name=l22 lab=clkm}
C {devices/lab_pin.sym} 1020 -270 0 0 {name=l23 lab=vss}
C {devices/lab_pin.sym} 1020 -300 0 0 {name=l24 lab=vss}
T {counter clock driver} 1160 -410 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 -300 0 0 {name=M5 W=2 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 -330 0 0 {name=l25 lab=vddl}
C {devices/lab_pin.sym} 1180 -300 0 0 {name=l26 lab=clkb}
C {devices/lab_pin.sym} 1220 -270 0 0 {name=l27 lab=clk_cnt}
C {devices/lab_pin.sym} 1220 -300 0 0 {name=l28 lab=vddl}
T {counter clock driver} 1360 -410 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1400 -300 0 0 {name=M6 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1420 -330 0 0 {name=l29 lab=clk_cnt}
C {devices/lab_pin.sym} 1380 -300 0 0 {name=l30 lab=clkb}
C {devices/lab_pin.sym} 1420 -270 0 0 {name=l31 lab=vss}
C {devices/lab_pin.sym} 1420 -300 0 0 {name=l32 lab=vss}
