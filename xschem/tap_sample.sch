v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -600 -560 0 0 {name=p1 lab=tap}
C {devices/ipin.sym} -600 -520 0 0 {name=p2 lab=sclk}
C {devices/opin.sym} -600 -480 0 0 {name=p3 lab=qn}
C {devices/opin.sym} -600 -440 0 0 {name=p4 lab=qbn}
C {devices/opin.sym} -600 -400 0 0 {name=p5 lab=tapb}
C {devices/iopin.sym} -600 -360 0 0 {name=p6 lab=vddl_line}
C {devices/iopin.sym} -600 -320 0 0 {name=p7 lab=vddl}
C {devices/iopin.sym} -600 -280 0 0 {name=p8 lab=vss}
T {tap buffers on the dll rail} -40 -120 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 0 0 0 {name=M1 W=1.2 L=0.35 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l1 lab=vddl_line}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 lab=tap}
C {devices/lab_pin.sym} 20 30 0 0 {name=l3 lab=tapb}
C {devices/lab_pin.sym} 20 0 0 0 {name=l4 lab=vddl_line}
T {switches near mid rail} -40 60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 240 0 0 0 {name=M2 W=0.84 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 260 -30 0 0 {name=l5 lab=tapb}
C {devices/lab_pin.sym} 220 0 0 0 {name=l6 lab=tap}
C {devices/lab_pin.sym} 260 30 0 0 {name=l7 lab=vss}
C {devices/lab_pin.sym} 260 0 0 0 {name=l8 lab=vss}
T {minimum, light tap load} 200 60 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 480 0 0 0 {name=M3 W=0.84 L=0.35 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 500 -30 0 0 {name=l9 lab=vddl_line}
C {devices/lab_pin.sym} 460 0 0 0 {name=l10 lab=tapb}
C {devices/lab_pin.sym} 500 30 0 0 {name=l11 lab=tapbb}
C {devices/lab_pin.sym} 500 0 0 0 {name=l12 lab=vddl_line}
T {sharp private copy for the latch} 440 60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 720 0 0 0 {name=M4 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 740 -30 0 0 {name=l13 lab=tapbb}
C {devices/lab_pin.sym} 700 0 0 0 {name=l14 lab=tapb}
C {devices/lab_pin.sym} 740 30 0 0 {name=l15 lab=vss}
C {devices/lab_pin.sym} 740 0 0 0 {name=l16 lab=vss}
T {sharp private copy for the latch} 680 60 0 0 0.2 0.2 {}
T {sense latch on the conversion rail} -40 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 260 0 0 {name=M5 W=1.5 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 230 0 0 {name=l17 lab=tail}
C {devices/lab_pin.sym} -20 260 0 0 {name=l18 lab=sclk}
C {devices/lab_pin.sym} 20 290 0 0 {name=l19 lab=vss}
C {devices/lab_pin.sym} 20 260 0 0 {name=l20 lab=vss}
T {tail current for a fast decision} -40 320 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 240 260 0 0 {name=M6 W=0.84 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 260 230 0 0 {name=l21 lab=x1}
C {devices/lab_pin.sym} 220 260 0 0 {name=l22 lab=tapbb}
C {devices/lab_pin.sym} 260 290 0 0 {name=l23 lab=tail}
C {devices/lab_pin.sym} 260 260 0 0 {name=l24 lab=vss}
T {input pair, qn side} 200 320 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 480 260 0 0 {name=M7 W=0.84 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 500 230 0 0 {name=l25 lab=x2}
C {devices/lab_pin.sym} 460 260 0 0 {name=l26 lab=tapb}
C {devices/lab_pin.sym} 500 290 0 0 {name=l27 lab=tail}
C {devices/lab_pin.sym} 500 260 0 0 {name=l28 lab=vss}
T {input pair, qbn side} 440 320 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 720 260 0 0 {name=M8 W=0.84 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 740 230 0 0 {name=l29 lab=qn}
C {devices/lab_pin.sym} 700 260 0 0 {name=l30 lab=qbn}
C {devices/lab_pin.sym} 740 290 0 0 {name=l31 lab=x1}
C {devices/lab_pin.sym} 740 260 0 0 {name=l32 lab=vss}
T {regeneration, equal on both sides} 680 320 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 960 260 0 0 {name=M9 W=0.84 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 980 230 0 0 {name=l33 lab=qbn}
C {devices/lab_pin.sym} 940 260 0 0 {name=l34 lab=qn}
C {devices/lab_pin.sym} 980 290 0 0 {name=l35 lab=x2}
C {devices/lab_pin.sym} 980 260 0 0 {name=l36 lab=vss}
T {regeneration, equal on both sides} 920 320 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 260 0 0 {name=M10 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 230 0 0 {name=l37 lab=x1}
C {devices/lab_pin.sym} 1180 260 0 0 {name=l38 lab=vddl}
C {devices/lab_pin.sym} 1220 290 0 0 {name=l39 lab=x2}
C {devices/lab_pin.sym} 1220 260 0 0 {name=l40 lab=vss}
T {weak bridge holds the winning side} 1160 320 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1440 260 0 0 {name=M11 W=0.42 L=0.35 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1460 230 0 0 {name=l41 lab=vddl}
C {devices/lab_pin.sym} 1420 260 0 0 {name=l42 lab=qbn}
C {devices/lab_pin.sym} 1460 290 0 0 {name=l43 lab=qn}
C {devices/lab_pin.sym} 1460 260 0 0 {name=l44 lab=vddl}
T {holds the losing side high} 1400 320 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1680 260 0 0 {name=M12 W=0.42 L=0.35 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1700 230 0 0 {name=l45 lab=vddl}
C {devices/lab_pin.sym} 1660 260 0 0 {name=l46 lab=qn}
C {devices/lab_pin.sym} 1700 290 0 0 {name=l47 lab=qbn}
C {devices/lab_pin.sym} 1700 260 0 0 {name=l48 lab=vddl}
T {holds the losing side high} 1640 320 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 780 0 0 {name=M13 W=0.64 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 750 0 0 {name=l49 lab=vddl}
C {devices/lab_pin.sym} -20 780 0 0 {name=l50 lab=sclk}
C {devices/lab_pin.sym} 20 810 0 0 {name=l51 lab=qn}
C {devices/lab_pin.sym} 20 780 0 0 {name=l52 lab=vddl}
T {minimum, restores qn while sclk low} -40 840 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 240 780 0 0 {name=M14 W=0.64 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 260 750 0 0 {name=l53 lab=vddl}
C {devices/lab_pin.sym} 220 780 0 0 {name=l54 lab=sclk}
C {devices/lab_pin.sym} 260 810 0 0 {name=l55 lab=qbn}
C {devices/lab_pin.sym} 260 780 0 0 {name=l56 lab=vddl}
T {minimum, restores qbn while sclk low} 200 840 0 0 0.2 0.2 {}
