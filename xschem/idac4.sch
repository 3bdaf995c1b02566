v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -400 -600 0 0 {name=p1 lab=trim[3:0]}
C {devices/ipin.sym} -400 -560 0 0 {name=p2 lab=vctrl}
C {devices/opin.sym} -400 -520 0 0 {name=p3 lab=vrep}
C {devices/iopin.sym} -400 -480 0 0 {name=p4 lab=vbuf}
C {devices/iopin.sym} -400 -440 0 0 {name=p5 lab=vdd}
C {devices/iopin.sym} -400 -400 0 0 {name=p6 lab=vss}
T {reference from vctrl, long channel so it follows the starve overdrive at about 0.5 uA} -40 90 0 0 0.3 0.3 {}
T {binary unit sources referred to vdd, switched by trim} -40 310 0 0 0.3 0.3 {}
T {rcal and the vrep filter near 1 mhz} -40 530 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 200 0 0 {name=M1 W=0.42 L=8 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 170 0 0 {name=l1 lab=ref}
C {devices/lab_pin.sym} 20 230 0 0 {name=l2 lab=vss}
C {devices/lab_pin.sym} -20 200 0 0 {name=l3 lab=vctrl}
C {devices/lab_pin.sym} 20 200 0 0 {name=l4 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 160 200 0 0 {name=M2 W=2 L=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 180 170 0 0 {name=l5 lab=vdd}
C {devices/lab_pin.sym} 180 230 0 0 {name=l6 lab=ref}
C {devices/lab_pin.sym} 140 200 0 0 {name=l7 lab=ref}
C {devices/lab_pin.sym} 180 200 0 0 {name=l8 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 0 420 0 0 {name=M3 W=0.42 L=8 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 390 0 0 {name=l9 lab=vdd}
C {devices/lab_pin.sym} 20 450 0 0 {name=l10 lab=src0}
C {devices/lab_pin.sym} -20 420 0 0 {name=l11 lab=ref}
C {devices/lab_pin.sym} 20 420 0 0 {name=l12 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 160 420 0 0 {name=M4 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 180 390 0 0 {name=l13 lab=vrep}
C {devices/lab_pin.sym} 180 450 0 0 {name=l14 lab=src0}
C {devices/lab_pin.sym} 140 420 0 0 {name=l15 lab=trim[0]}
C {devices/lab_pin.sym} 180 420 0 0 {name=l16 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 320 420 0 0 {name=M5 W=0.84 L=8 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 340 390 0 0 {name=l17 lab=vdd}
C {devices/lab_pin.sym} 340 450 0 0 {name=l18 lab=src1}
C {devices/lab_pin.sym} 300 420 0 0 {name=l19 lab=ref}
C {devices/lab_pin.sym} 340 420 0 0 {name=l20 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 480 420 0 0 {name=M6 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 500 390 0 0 {name=l21 lab=vrep}
C {devices/lab_pin.sym} 500 450 0 0 {name=l22 lab=src1}
C {devices/lab_pin.sym} 460 420 0 0 {name=l23 lab=trim[1]}
C {devices/lab_pin.sym} 500 420 0 0 {name=l24 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 640 420 0 0 {name=M7 W=1.68 L=8 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 660 390 0 0 {name=l25 lab=vdd}
C {devices/lab_pin.sym} 660 450 0 0 {name=l26 lab=src2}
C {devices/lab_pin.sym} 620 420 0 0 {name=l27 lab=ref}
C {devices/lab_pin.sym} 660 420 0 0 {name=l28 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 800 420 0 0 {name=M8 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 390 0 0 {name=l29 lab=vrep}
C {devices/lab_pin.sym} 820 450 0 0 {name=l30 lab=src2}
C {devices/lab_pin.sym} 780 420 0 0 {name=l31 lab=trim[2]}
C {devices/lab_pin.sym} 820 420 0 0 {name=l32 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 960 420 0 0 {name=M9 W=3.36 L=8 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 980 390 0 0 {name=l33 lab=vdd}
C {devices/lab_pin.sym} 980 450 0 0 {name=l34 lab=src3}
C {devices/lab_pin.sym} 940 420 0 0 {name=l35 lab=ref}
C {devices/lab_pin.sym} 980 420 0 0 {name=l36 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1120 420 0 0 {name=M10 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1140 390 0 0 {name=l37 lab=vrep}
C {devices/lab_pin.sym} 1140 450 0 0 {name=l38 lab=src3}
C {devices/lab_pin.sym} 1100 420 0 0 {name=l39 lab=trim[3]}
C {devices/lab_pin.sym} 1140 420 0 0 {name=l40 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 0 640 0 0 {name=R1 W=0.35 L=110 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 610 0 0 {name=l41 lab=vrep}
C {devices/lab_pin.sym} 0 670 0 0 {name=l42 lab=vbuf}
C {devices/lab_pin.sym} -20 640 0 0 {name=l43 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 160 640 0 0 {name=C1 model=cap_mim_m3_1 W=28 L=28 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 160 610 0 0 {name=l44 lab=vrep}
C {devices/lab_pin.sym} 160 670 0 0 {name=l45 lab=vss}
