v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -400 -300 0 0 {name=p1 lab=up}
C {devices/ipin.sym} -400 -260 0 0 {name=p2 lab=dn}
C {devices/iopin.sym} -400 -220 0 0 {name=p3 lab=vctrl}
C {devices/ipin.sym} -400 -180 0 0 {name=p4 lab=start}
C {devices/ipin.sym} -400 -140 0 0 {name=p5 lab=nbias}
C {devices/iopin.sym} -400 -100 0 0 {name=p6 lab=vdd}
C {devices/iopin.sym} -400 -60 0 0 {name=p7 lab=vss}
T {up source, wide so its vsg leaves headroom} -40 -410 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 -300 0 0 {name=M3 W=24 L=1 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 -330 0 0 {name=l1 lab=vdd}
C {devices/lab_pin.sym} -20 -300 0 0 {name=l2 lab=pg}
C {devices/lab_pin.sym} 20 -270 0 0 {name=l3 lab=sp}
C {devices/lab_pin.sym} 20 -300 0 0 {name=l4 lab=vdd}
T {down sink, long like the starve devices it tracks} 160 -410 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 -300 0 0 {name=M4 W=1.5 L=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 -330 0 0 {name=l5 lab=sn}
C {devices/lab_pin.sym} 180 -300 0 0 {name=l6 lab=vctrl}
C {devices/lab_pin.sym} 220 -270 0 0 {name=l7 lab=vss}
C {devices/lab_pin.sym} 220 -300 0 0 {name=l8 lab=vss}
T {up switch into vctrl, narrow so that its gate edge stays sharp} 360 -410 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 -300 0 0 {name=M5 W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 -330 0 0 {name=l9 lab=sp}
C {devices/lab_pin.sym} 380 -300 0 0 {name=l10 lab=up3}
C {devices/lab_pin.sym} 420 -270 0 0 {name=l11 lab=vctrl}
C {devices/lab_pin.sym} 420 -300 0 0 {name=l12 lab=vdd}
T {idle path into the replica node, as the up switch} 560 -410 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 -300 0 0 {name=M6 W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 -330 0 0 {name=l13 lab=sp}
C {devices/lab_pin.sym} 580 -300 0 0 {name=l14 lab=up4}
C {devices/lab_pin.sym} 620 -270 0 0 {name=l15 lab=vidle}
C {devices/lab_pin.sym} 620 -300 0 0 {name=l16 lab=vdd}
T {down switch out of vctrl} 760 -410 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 -300 0 0 {name=M7 W=0.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 -330 0 0 {name=l17 lab=vctrl}
C {devices/lab_pin.sym} 780 -300 0 0 {name=l18 lab=dn2}
C {devices/lab_pin.sym} 820 -270 0 0 {name=l19 lab=sn}
C {devices/lab_pin.sym} 820 -300 0 0 {name=l20 lab=vss}
T {idle path out of the replica node} 960 -410 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 -300 0 0 {name=M8 W=0.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1020 -330 0 0 {name=l21 lab=vidle}
C {devices/lab_pin.sym} 980 -300 0 0 {name=l22 lab=dn3}
C {devices/lab_pin.sym} 1020 -270 0 0 {name=l23 lab=sn}
C {devices/lab_pin.sym} 1020 -300 0 0 {name=l24 lab=vss}
T {replica of the up source} 1160 -410 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1200 -300 0 0 {name=M9 W=24 L=1 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1220 -330 0 0 {name=l25 lab=vdd}
C {devices/lab_pin.sym} 1180 -300 0 0 {name=l26 lab=pg}
C {devices/lab_pin.sym} 1220 -270 0 0 {name=l27 lab=spr}
C {devices/lab_pin.sym} 1220 -300 0 0 {name=l28 lab=vdd}
T {replica up switch, held on, as the up switch} 1360 -410 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1400 -300 0 0 {name=M10 W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1420 -330 0 0 {name=l29 lab=spr}
C {devices/lab_pin.sym} 1380 -300 0 0 {name=l30 lab=vss}
C {devices/lab_pin.sym} 1420 -270 0 0 {name=l31 lab=vidle}
C {devices/lab_pin.sym} 1420 -300 0 0 {name=l32 lab=vdd}
T {start-up pull-up, full vdd on vctrl} -40 390 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 500 0 0 {name=M19 W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 470 0 0 {name=l97 lab=vdd}
C {devices/lab_pin.sym} -20 500 0 0 {name=l98 lab=start_b}
C {devices/lab_pin.sym} 20 530 0 0 {name=l99 lab=vctrl}
C {devices/lab_pin.sym} 20 500 0 0 {name=l100 lab=vdd}
T {start inverter, minimum size} 160 390 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 500 0 0 {name=M20 W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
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
T {replica down switch, held on, as the down switch} 560 390 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 500 0 0 {name=M11 W=0.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 470 0 0 {name=l109 lab=vidle}
C {devices/lab_pin.sym} 580 500 0 0 {name=l110 lab=vdd}
C {devices/lab_pin.sym} 620 530 0 0 {name=l111 lab=snr}
C {devices/lab_pin.sym} 620 500 0 0 {name=l112 lab=vss}
T {replica of the down sink} 760 390 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 500 0 0 {name=M12 W=1.5 L=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 470 0 0 {name=l113 lab=snr}
C {devices/lab_pin.sym} 780 500 0 0 {name=l114 lab=vctrl}
C {devices/lab_pin.sym} 820 530 0 0 {name=l115 lab=vss}
C {devices/lab_pin.sym} 820 500 0 0 {name=l116 lab=vss}
T {error amplifier, low-vt pair at the vctrl common mode} 960 390 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1000 500 0 0 {name=M13 W=2 L=0.5 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1020 470 0 0 {name=l117 lab=da}
C {devices/lab_pin.sym} 980 500 0 0 {name=l118 lab=vidle}
C {devices/lab_pin.sym} 1020 530 0 0 {name=l119 lab=tail}
C {devices/lab_pin.sym} 1020 500 0 0 {name=l120 lab=vss}
T {error amplifier, low-vt pair at the vctrl common mode} 1160 390 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1200 500 0 0 {name=M14 W=2 L=0.5 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1220 470 0 0 {name=l121 lab=pg}
C {devices/lab_pin.sym} 1180 500 0 0 {name=l122 lab=vctrl}
C {devices/lab_pin.sym} 1220 530 0 0 {name=l123 lab=tail}
C {devices/lab_pin.sym} 1220 500 0 0 {name=l124 lab=vss}
T {mirror load} 1360 390 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1400 500 0 0 {name=M15 W=2 L=0.5 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1420 470 0 0 {name=l125 lab=vdd}
C {devices/lab_pin.sym} 1380 500 0 0 {name=l126 lab=da}
C {devices/lab_pin.sym} 1420 530 0 0 {name=l127 lab=da}
C {devices/lab_pin.sym} 1420 500 0 0 {name=l128 lab=vdd}
T {mirror load} 1560 390 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1600 500 0 0 {name=M16 W=2 L=0.5 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1620 470 0 0 {name=l129 lab=vdd}
C {devices/lab_pin.sym} 1580 500 0 0 {name=l130 lab=da}
C {devices/lab_pin.sym} 1620 530 0 0 {name=l131 lab=pg}
C {devices/lab_pin.sym} 1620 500 0 0 {name=l132 lab=vdd}
T {tail, half the bias_gen reference} 1760 390 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 500 0 0 {name=M17 W=1 L=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1820 470 0 0 {name=l133 lab=tail}
C {devices/lab_pin.sym} 1780 500 0 0 {name=l134 lab=nbias}
C {devices/lab_pin.sym} 1820 530 0 0 {name=l135 lab=vss}
C {devices/lab_pin.sym} 1820 500 0 0 {name=l136 lab=vss}
T {miller cap, splits the pg and vidle poles} 1960 390 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2000 500 0 0 {name=C1 model=cap_mim_m3_1 W=10 L=10 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2000 470 0 0 {name=l137 lab=pg}
C {devices/lab_pin.sym} 2000 530 0 0 {name=l138 lab=vidle}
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
