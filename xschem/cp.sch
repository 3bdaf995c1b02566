v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -400 -300 0 0 {name=p1 lab=up}
C {devices/ipin.sym} -400 -260 0 0 {name=p2 lab=dn}
C {devices/ipin.sym} -400 -220 0 0 {name=p3 lab=nbias}
C {devices/iopin.sym} -400 -180 0 0 {name=p4 lab=vctrl}
C {devices/iopin.sym} -400 -140 0 0 {name=p5 lab=vbuf}
C {devices/ipin.sym} -400 -100 0 0 {name=p6 lab=rst_n}
C {devices/iopin.sym} -400 -60 0 0 {name=p7 lab=vdd}
C {devices/iopin.sym} -400 -20 0 0 {name=p8 lab=vss}
T {pmos mirror input, 1.5 units so the loop gain is above 0.1 per cycle} -40 -480 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 -300 0 0 {name=M1 W=3 L=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -330 0 0 {name=l1 lab=pg}
C {devices/lab_pin.sym} -20 -300 0 0 {name=l2 lab=nbias}
C {devices/lab_pin.sym} 20 -270 0 0 {name=l3 lab=vss}
C {devices/lab_pin.sym} 20 -300 0 0 {name=l4 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 -300 0 0 {name=M2 W=4 L=1 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 220 -330 0 0 {name=l5 lab=vdd}
C {devices/lab_pin.sym} 180 -300 0 0 {name=l6 lab=pg}
C {devices/lab_pin.sym} 220 -270 0 0 {name=l7 lab=pg}
C {devices/lab_pin.sym} 220 -300 0 0 {name=l8 lab=vdd}
T {pump sources, about 14 ua each} 560 -480 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 600 -300 0 0 {name=M3 W=4 L=1 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 620 -330 0 0 {name=l9 lab=vdd}
C {devices/lab_pin.sym} 580 -300 0 0 {name=l10 lab=pg}
C {devices/lab_pin.sym} 620 -270 0 0 {name=l11 lab=sp}
C {devices/lab_pin.sym} 620 -300 0 0 {name=l12 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 800 -300 0 0 {name=M4 W=3 L=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 -330 0 0 {name=l13 lab=sn}
C {devices/lab_pin.sym} 780 -300 0 0 {name=l14 lab=nbias}
C {devices/lab_pin.sym} 820 -270 0 0 {name=l15 lab=vss}
C {devices/lab_pin.sym} 820 -300 0 0 {name=l16 lab=vss}
T {steering pairs, idle current goes to vbuf} 1160 -480 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 -300 0 0 {name=M5 W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 -330 0 0 {name=l17 lab=sp}
C {devices/lab_pin.sym} 1180 -300 0 0 {name=l18 lab=upb3}
C {devices/lab_pin.sym} 1220 -270 0 0 {name=l19 lab=vctrl}
C {devices/lab_pin.sym} 1220 -300 0 0 {name=l20 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1400 -300 0 0 {name=M6 W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1420 -330 0 0 {name=l21 lab=sp}
C {devices/lab_pin.sym} 1380 -300 0 0 {name=l22 lab=up2}
C {devices/lab_pin.sym} 1420 -270 0 0 {name=l23 lab=vbuf}
C {devices/lab_pin.sym} 1420 -300 0 0 {name=l24 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1600 -300 0 0 {name=M7 W=0.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 -330 0 0 {name=l25 lab=vctrl}
C {devices/lab_pin.sym} 1580 -300 0 0 {name=l26 lab=dn2}
C {devices/lab_pin.sym} 1620 -270 0 0 {name=l27 lab=sn}
C {devices/lab_pin.sym} 1620 -300 0 0 {name=l28 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1800 -300 0 0 {name=M8 W=0.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1820 -330 0 0 {name=l29 lab=vbuf}
C {devices/lab_pin.sym} 1780 -300 0 0 {name=l30 lab=dnb1}
C {devices/lab_pin.sym} 1820 -270 0 0 {name=l31 lab=sn}
C {devices/lab_pin.sym} 1820 -300 0 0 {name=l32 lab=vss}
T {1.2 v inputs into ratioed stages on vdd, hvt pmos keeps the static current low} 2160 -480 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 2200 -300 0 0 {name=M9 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8_hvt spiceprefix=X}
C {devices/lab_pin.sym} 2220 -330 0 0 {name=l33 lab=vdd}
C {devices/lab_pin.sym} 2180 -300 0 0 {name=l34 lab=up}
C {devices/lab_pin.sym} 2220 -270 0 0 {name=l35 lab=upb1}
C {devices/lab_pin.sym} 2220 -300 0 0 {name=l36 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 2400 -300 0 0 {name=M10 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2420 -330 0 0 {name=l37 lab=upb1}
C {devices/lab_pin.sym} 2380 -300 0 0 {name=l38 lab=up}
C {devices/lab_pin.sym} 2420 -270 0 0 {name=l39 lab=vss}
C {devices/lab_pin.sym} 2420 -300 0 0 {name=l40 lab=vss}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 2600 -300 0 0 {name=M11 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8_hvt spiceprefix=X}
C {devices/lab_pin.sym} 2620 -330 0 0 {name=l41 lab=vdd}
C {devices/lab_pin.sym} 2580 -300 0 0 {name=l42 lab=dn}
C {devices/lab_pin.sym} 2620 -270 0 0 {name=l43 lab=dnb1}
C {devices/lab_pin.sym} 2620 -300 0 0 {name=l44 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 2800 -300 0 0 {name=M12 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2820 -330 0 0 {name=l45 lab=dnb1}
C {devices/lab_pin.sym} 2780 -300 0 0 {name=l46 lab=dn}
C {devices/lab_pin.sym} 2820 -270 0 0 {name=l47 lab=vss}
C {devices/lab_pin.sym} 2820 -300 0 0 {name=l48 lab=vss}
T {full swing stages, the slow ratioed edge never reaches a vctrl switch directly} 3160 -480 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 3200 -300 0 0 {name=M13 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3220 -330 0 0 {name=l49 lab=vdd}
C {devices/lab_pin.sym} 3180 -300 0 0 {name=l50 lab=upb1}
C {devices/lab_pin.sym} 3220 -270 0 0 {name=l51 lab=up2}
C {devices/lab_pin.sym} 3220 -300 0 0 {name=l52 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 3400 -300 0 0 {name=M14 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3420 -330 0 0 {name=l53 lab=up2}
C {devices/lab_pin.sym} 3380 -300 0 0 {name=l54 lab=upb1}
C {devices/lab_pin.sym} 3420 -270 0 0 {name=l55 lab=vss}
C {devices/lab_pin.sym} 3420 -300 0 0 {name=l56 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 3600 -300 0 0 {name=M15 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3620 -330 0 0 {name=l57 lab=vdd}
C {devices/lab_pin.sym} 3580 -300 0 0 {name=l58 lab=up2}
C {devices/lab_pin.sym} 3620 -270 0 0 {name=l59 lab=upb3}
C {devices/lab_pin.sym} 3620 -300 0 0 {name=l60 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 3800 -300 0 0 {name=M16 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3820 -330 0 0 {name=l61 lab=upb3}
C {devices/lab_pin.sym} 3780 -300 0 0 {name=l62 lab=up2}
C {devices/lab_pin.sym} 3820 -270 0 0 {name=l63 lab=vss}
C {devices/lab_pin.sym} 3820 -300 0 0 {name=l64 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 4000 -300 0 0 {name=M17 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 4020 -330 0 0 {name=l65 lab=vdd}
C {devices/lab_pin.sym} 3980 -300 0 0 {name=l66 lab=dnb1}
C {devices/lab_pin.sym} 4020 -270 0 0 {name=l67 lab=dn2}
C {devices/lab_pin.sym} 4020 -300 0 0 {name=l68 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 4200 -300 0 0 {name=M18 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 4220 -330 0 0 {name=l69 lab=dn2}
C {devices/lab_pin.sym} 4180 -300 0 0 {name=l70 lab=dnb1}
C {devices/lab_pin.sym} 4220 -270 0 0 {name=l71 lab=vss}
C {devices/lab_pin.sym} 4220 -300 0 0 {name=l72 lab=vss}
T {pulls vctrl to vdd, the fastest line, while rst_n is low} 4560 -480 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 4600 -300 0 0 {name=M19 W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 4620 -330 0 0 {name=l73 lab=vdd}
C {devices/lab_pin.sym} 4580 -300 0 0 {name=l74 lab=rst_n}
C {devices/lab_pin.sym} 4620 -270 0 0 {name=l75 lab=vctrl}
C {devices/lab_pin.sym} 4620 -300 0 0 {name=l76 lab=vdd}
