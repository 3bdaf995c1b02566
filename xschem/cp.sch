v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -400 -300 0 0 {name=p1 lab=up}
C {devices/ipin.sym} -400 -260 0 0 {name=p2 lab=dn}
C {devices/iopin.sym} -400 -220 0 0 {name=p3 lab=vctrl}
C {devices/iopin.sym} -400 -180 0 0 {name=p4 lab=vbuf}
C {devices/ipin.sym} -400 -140 0 0 {name=p5 lab=start}
C {devices/iopin.sym} -400 -100 0 0 {name=p6 lab=vdd}
C {devices/iopin.sym} -400 -60 0 0 {name=p7 lab=vss}
T {starve replica, long for matching} -40 -410 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 -300 0 0 {name=M1 W=1.5 L=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -330 0 0 {name=l1 lab=pg}
C {devices/lab_pin.sym} -20 -300 0 0 {name=l2 lab=vctrl}
C {devices/lab_pin.sym} 20 -270 0 0 {name=l3 lab=vss}
C {devices/lab_pin.sym} 20 -300 0 0 {name=l4 lab=vss}
T {wide, low vsg leaves headroom} 160 -410 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 -300 0 0 {name=M2 W=24 L=1 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 220 -330 0 0 {name=l5 lab=vdd}
C {devices/lab_pin.sym} 180 -300 0 0 {name=l6 lab=pg}
C {devices/lab_pin.sym} 220 -270 0 0 {name=l7 lab=pg}
C {devices/lab_pin.sym} 220 -300 0 0 {name=l8 lab=vdd}
T {saturated with vctrl near vdd} 360 -410 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 -300 0 0 {name=M3 W=24 L=1 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 420 -330 0 0 {name=l9 lab=vdd}
C {devices/lab_pin.sym} 380 -300 0 0 {name=l10 lab=pg}
C {devices/lab_pin.sym} 420 -270 0 0 {name=l11 lab=sp}
C {devices/lab_pin.sym} 420 -300 0 0 {name=l12 lab=vdd}
T {sink trimmed for its lower drain} 560 -410 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 -300 0 0 {name=M4 W=1.55 L=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 -330 0 0 {name=l13 lab=sn}
C {devices/lab_pin.sym} 580 -300 0 0 {name=l14 lab=vctrl}
C {devices/lab_pin.sym} 620 -270 0 0 {name=l15 lab=vss}
C {devices/lab_pin.sym} 620 -300 0 0 {name=l16 lab=vss}
T {wide, small drop at slow_cold} 760 -410 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 -300 0 0 {name=M5 W=4 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 -330 0 0 {name=l17 lab=sp}
C {devices/lab_pin.sym} 780 -300 0 0 {name=l18 lab=up3}
C {devices/lab_pin.sym} 820 -270 0 0 {name=l19 lab=vctrl}
C {devices/lab_pin.sym} 820 -300 0 0 {name=l20 lab=vdd}
T {idle path, same as the switch} 960 -410 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1000 -300 0 0 {name=M6 W=4 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1020 -330 0 0 {name=l21 lab=sp}
C {devices/lab_pin.sym} 980 -300 0 0 {name=l22 lab=up4}
C {devices/lab_pin.sym} 1020 -270 0 0 {name=l23 lab=vbuf}
C {devices/lab_pin.sym} 1020 -300 0 0 {name=l24 lab=vdd}
T {dn switch out of vctrl} 1160 -410 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 -300 0 0 {name=M7 W=0.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 -330 0 0 {name=l25 lab=vctrl}
C {devices/lab_pin.sym} 1180 -300 0 0 {name=l26 lab=dn2}
C {devices/lab_pin.sym} 1220 -270 0 0 {name=l27 lab=sn}
C {devices/lab_pin.sym} 1220 -300 0 0 {name=l28 lab=vss}
T {idle path out of vbuf} 1360 -410 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1400 -300 0 0 {name=M8 W=0.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1420 -330 0 0 {name=l29 lab=vbuf}
C {devices/lab_pin.sym} 1380 -300 0 0 {name=l30 lab=dn3}
C {devices/lab_pin.sym} 1420 -270 0 0 {name=l31 lab=sn}
C {devices/lab_pin.sym} 1420 -300 0 0 {name=l32 lab=vss}
T {hvt keeps the ratioed current low} 1560 -410 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 1600 -300 0 0 {name=Mup1 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8_hvt spiceprefix=X}
C {devices/lab_pin.sym} 1620 -330 0 0 {name=l33 lab=vdd}
C {devices/lab_pin.sym} 1580 -300 0 0 {name=l34 lab=up}
C {devices/lab_pin.sym} 1620 -270 0 0 {name=l35 lab=up1}
C {devices/lab_pin.sym} 1620 -300 0 0 {name=l36 lab=vdd}
T {pulls down against the weak pmos} 1760 -410 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 -300 0 0 {name=Mup2 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1820 -330 0 0 {name=l37 lab=up1}
C {devices/lab_pin.sym} 1780 -300 0 0 {name=l38 lab=up}
C {devices/lab_pin.sym} 1820 -270 0 0 {name=l39 lab=vss}
C {devices/lab_pin.sym} 1820 -300 0 0 {name=l40 lab=vss}
T {full swing stage} 1960 -410 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2000 -300 0 0 {name=Mup3 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2020 -330 0 0 {name=l41 lab=vdd}
C {devices/lab_pin.sym} 1980 -300 0 0 {name=l42 lab=up1}
C {devices/lab_pin.sym} 2020 -270 0 0 {name=l43 lab=up2}
C {devices/lab_pin.sym} 2020 -300 0 0 {name=l44 lab=vdd}
T {full swing stage} 2160 -410 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2200 -300 0 0 {name=Mup4 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2220 -330 0 0 {name=l45 lab=up2}
C {devices/lab_pin.sym} 2180 -300 0 0 {name=l46 lab=up1}
C {devices/lab_pin.sym} 2220 -270 0 0 {name=l47 lab=vss}
C {devices/lab_pin.sym} 2220 -300 0 0 {name=l48 lab=vss}
T {full swing stage} -40 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 100 0 0 {name=Mup5 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 70 0 0 {name=l49 lab=vdd}
C {devices/lab_pin.sym} -20 100 0 0 {name=l50 lab=up2}
C {devices/lab_pin.sym} 20 130 0 0 {name=l51 lab=up3}
C {devices/lab_pin.sym} 20 100 0 0 {name=l52 lab=vdd}
T {full swing stage} 160 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 100 0 0 {name=Mup6 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 70 0 0 {name=l53 lab=up3}
C {devices/lab_pin.sym} 180 100 0 0 {name=l54 lab=up2}
C {devices/lab_pin.sym} 220 130 0 0 {name=l55 lab=vss}
C {devices/lab_pin.sym} 220 100 0 0 {name=l56 lab=vss}
T {idle switch follows the vctrl switch} 360 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 100 0 0 {name=Mup7 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 70 0 0 {name=l57 lab=vdd}
C {devices/lab_pin.sym} 380 100 0 0 {name=l58 lab=up3}
C {devices/lab_pin.sym} 420 130 0 0 {name=l59 lab=up4}
C {devices/lab_pin.sym} 420 100 0 0 {name=l60 lab=vdd}
T {idle switch follows the vctrl switch} 560 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 100 0 0 {name=Mup8 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 70 0 0 {name=l61 lab=up4}
C {devices/lab_pin.sym} 580 100 0 0 {name=l62 lab=up3}
C {devices/lab_pin.sym} 620 130 0 0 {name=l63 lab=vss}
C {devices/lab_pin.sym} 620 100 0 0 {name=l64 lab=vss}
T {hvt keeps the ratioed current low} 760 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 800 100 0 0 {name=Mdn1 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8_hvt spiceprefix=X}
C {devices/lab_pin.sym} 820 70 0 0 {name=l65 lab=vdd}
C {devices/lab_pin.sym} 780 100 0 0 {name=l66 lab=dn}
C {devices/lab_pin.sym} 820 130 0 0 {name=l67 lab=dn1}
C {devices/lab_pin.sym} 820 100 0 0 {name=l68 lab=vdd}
T {pulls down against the weak pmos} 960 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 100 0 0 {name=Mdn2 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1020 70 0 0 {name=l69 lab=dn1}
C {devices/lab_pin.sym} 980 100 0 0 {name=l70 lab=dn}
C {devices/lab_pin.sym} 1020 130 0 0 {name=l71 lab=vss}
C {devices/lab_pin.sym} 1020 100 0 0 {name=l72 lab=vss}
T {full swing stage} 1160 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 100 0 0 {name=Mdn3 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 70 0 0 {name=l73 lab=vdd}
C {devices/lab_pin.sym} 1180 100 0 0 {name=l74 lab=dn1}
C {devices/lab_pin.sym} 1220 130 0 0 {name=l75 lab=dn2}
C {devices/lab_pin.sym} 1220 100 0 0 {name=l76 lab=vdd}
T {full swing stage} 1360 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1400 100 0 0 {name=Mdn4 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1420 70 0 0 {name=l77 lab=dn2}
C {devices/lab_pin.sym} 1380 100 0 0 {name=l78 lab=dn1}
C {devices/lab_pin.sym} 1420 130 0 0 {name=l79 lab=vss}
C {devices/lab_pin.sym} 1420 100 0 0 {name=l80 lab=vss}
T {full swing stage} 1560 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1600 100 0 0 {name=Mdn5 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 70 0 0 {name=l81 lab=vdd}
C {devices/lab_pin.sym} 1580 100 0 0 {name=l82 lab=dn2}
C {devices/lab_pin.sym} 1620 130 0 0 {name=l83 lab=dn3}
C {devices/lab_pin.sym} 1620 100 0 0 {name=l84 lab=vdd}
T {full swing stage} 1760 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 100 0 0 {name=Mdn6 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1820 70 0 0 {name=l85 lab=dn3}
C {devices/lab_pin.sym} 1780 100 0 0 {name=l86 lab=dn2}
C {devices/lab_pin.sym} 1820 130 0 0 {name=l87 lab=vss}
C {devices/lab_pin.sym} 1820 100 0 0 {name=l88 lab=vss}
T {idle switch follows the vctrl switch} 1960 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2000 100 0 0 {name=Mdn7 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2020 70 0 0 {name=l89 lab=vdd}
C {devices/lab_pin.sym} 1980 100 0 0 {name=l90 lab=dn3}
C {devices/lab_pin.sym} 2020 130 0 0 {name=l91 lab=dn4}
C {devices/lab_pin.sym} 2020 100 0 0 {name=l92 lab=vdd}
T {idle switch follows the vctrl switch} 2160 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2200 100 0 0 {name=Mdn8 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2220 70 0 0 {name=l93 lab=dn4}
C {devices/lab_pin.sym} 2180 100 0 0 {name=l94 lab=dn3}
C {devices/lab_pin.sym} 2220 130 0 0 {name=l95 lab=vss}
C {devices/lab_pin.sym} 2220 100 0 0 {name=l96 lab=vss}
T {pulls vctrl to vdd while start is high} -40 390 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 500 0 0 {name=M19 W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 470 0 0 {name=l97 lab=vdd}
C {devices/lab_pin.sym} -20 500 0 0 {name=l98 lab=start_b}
C {devices/lab_pin.sym} 20 530 0 0 {name=l99 lab=vctrl}
C {devices/lab_pin.sym} 20 500 0 0 {name=l100 lab=vdd}
T {start inverter, minimum size} 160 390 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 500 0 0 {name=M20 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 470 0 0 {name=l101 lab=vdd}
C {devices/lab_pin.sym} 180 500 0 0 {name=l102 lab=start}
C {devices/lab_pin.sym} 220 530 0 0 {name=l103 lab=start_b}
C {devices/lab_pin.sym} 220 500 0 0 {name=l104 lab=vdd}
T {start inverter, minimum size} 360 390 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 500 0 0 {name=M21 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 470 0 0 {name=l105 lab=start_b}
C {devices/lab_pin.sym} 380 500 0 0 {name=l106 lab=start}
C {devices/lab_pin.sym} 420 530 0 0 {name=l107 lab=vss}
C {devices/lab_pin.sym} 420 500 0 0 {name=l108 lab=vss}
