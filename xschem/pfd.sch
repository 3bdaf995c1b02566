v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -400 -300 0 0 {name=p1 lab=ref}
C {devices/ipin.sym} -400 -260 0 0 {name=p2 lab=fb}
C {devices/ipin.sym} -400 -220 0 0 {name=p3 lab=rst_n}
C {devices/opin.sym} -400 -180 0 0 {name=p4 lab=up}
C {devices/opin.sym} -400 -140 0 0 {name=p5 lab=dn}
C {devices/iopin.sym} -400 -100 0 0 {name=p6 lab=vddl}
C {devices/iopin.sym} -400 -60 0 0 {name=p7 lab=vss}
T {input inverter, same for both inputs} -40 -410 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 -300 0 0 {name=Mi1 W=1 L=0.35 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 -330 0 0 {name=l1 lab=vddl}
C {devices/lab_pin.sym} -20 -300 0 0 {name=l2 lab=ref}
C {devices/lab_pin.sym} 20 -270 0 0 {name=l3 lab=refi}
C {devices/lab_pin.sym} 20 -300 0 0 {name=l4 lab=vddl}
T {input inverter, same for both inputs} 160 -410 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 200 -300 0 0 {name=Mi2 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 220 -330 0 0 {name=l5 lab=refi}
C {devices/lab_pin.sym} 180 -300 0 0 {name=l6 lab=ref}
C {devices/lab_pin.sym} 220 -270 0 0 {name=l7 lab=vss}
C {devices/lab_pin.sym} 220 -300 0 0 {name=l8 lab=vss}
T {input inverter, same for both inputs} 360 -410 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 -300 0 0 {name=Mi3 W=1 L=0.35 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 420 -330 0 0 {name=l9 lab=vddl}
C {devices/lab_pin.sym} 380 -300 0 0 {name=l10 lab=fb}
C {devices/lab_pin.sym} 420 -270 0 0 {name=l11 lab=fbi}
C {devices/lab_pin.sym} 420 -300 0 0 {name=l12 lab=vddl}
T {input inverter, same for both inputs} 560 -410 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 600 -300 0 0 {name=Mi4 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 620 -330 0 0 {name=l13 lab=fbi}
C {devices/lab_pin.sym} 580 -300 0 0 {name=l14 lab=fb}
C {devices/lab_pin.sym} 620 -270 0 0 {name=l15 lab=vss}
C {devices/lab_pin.sym} 620 -300 0 0 {name=l16 lab=vss}
T {hold from the 1.8 v rst_n} 760 -410 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 800 -300 0 0 {name=Mh1 W=0.84 L=0.35 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 820 -330 0 0 {name=l17 lab=vddl}
C {devices/lab_pin.sym} 780 -300 0 0 {name=l18 lab=rst_n}
C {devices/lab_pin.sym} 820 -270 0 0 {name=l19 lab=hold}
C {devices/lab_pin.sym} 820 -300 0 0 {name=l20 lab=vddl}
T {hold from the 1.8 v rst_n} 960 -410 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1000 -300 0 0 {name=Mh2 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1020 -330 0 0 {name=l21 lab=hold}
C {devices/lab_pin.sym} 980 -300 0 0 {name=l22 lab=rst_n}
C {devices/lab_pin.sym} 1020 -270 0 0 {name=l23 lab=vss}
C {devices/lab_pin.sym} 1020 -300 0 0 {name=l24 lab=vss}
T {arming cell, minimum size} 1160 -410 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1200 -300 0 0 {name=Ma1 W=0.84 L=0.35 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1220 -330 0 0 {name=l25 lab=vddl}
C {devices/lab_pin.sym} 1180 -300 0 0 {name=l26 lab=hold}
C {devices/lab_pin.sym} 1220 -270 0 0 {name=l27 lab=xa1}
C {devices/lab_pin.sym} 1220 -300 0 0 {name=l28 lab=vddl}
T {arming cell, minimum size} 1360 -410 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1400 -300 0 0 {name=Ma2 W=0.84 L=0.35 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1420 -330 0 0 {name=l29 lab=xa1}
C {devices/lab_pin.sym} 1380 -300 0 0 {name=l30 lab=refi}
C {devices/lab_pin.sym} 1420 -270 0 0 {name=l31 lab=xa}
C {devices/lab_pin.sym} 1420 -300 0 0 {name=l32 lab=vddl}
T {arming cell, minimum size} 1560 -410 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1600 -300 0 0 {name=Ma3 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1620 -330 0 0 {name=l33 lab=xa}
C {devices/lab_pin.sym} 1580 -300 0 0 {name=l34 lab=hold}
C {devices/lab_pin.sym} 1620 -270 0 0 {name=l35 lab=vss}
C {devices/lab_pin.sym} 1620 -300 0 0 {name=l36 lab=vss}
T {arming cell, minimum size} 1760 -410 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1800 -300 0 0 {name=Ma4 W=0.84 L=0.35 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1820 -330 0 0 {name=l37 lab=vddl}
C {devices/lab_pin.sym} 1780 -300 0 0 {name=l38 lab=xa}
C {devices/lab_pin.sym} 1820 -270 0 0 {name=l39 lab=ya}
C {devices/lab_pin.sym} 1820 -300 0 0 {name=l40 lab=vddl}
T {first ref edge after hold arms} 1960 -410 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2000 -300 0 0 {name=Ma5 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2020 -330 0 0 {name=l41 lab=ya}
C {devices/lab_pin.sym} 1980 -300 0 0 {name=l42 lab=refi}
C {devices/lab_pin.sym} 2020 -270 0 0 {name=l43 lab=ya1}
C {devices/lab_pin.sym} 2020 -300 0 0 {name=l44 lab=vss}
T {first ref edge after hold arms} 2160 -410 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2200 -300 0 0 {name=Ma6 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2220 -330 0 0 {name=l45 lab=ya1}
C {devices/lab_pin.sym} 2180 -300 0 0 {name=l46 lab=xa}
C {devices/lab_pin.sym} 2220 -270 0 0 {name=l47 lab=vss}
C {devices/lab_pin.sym} 2220 -300 0 0 {name=l48 lab=vss}
T {arming cell, minimum size} -40 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 100 0 0 {name=Ma7 W=0.84 L=0.35 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 70 0 0 {name=l49 lab=vddl}
C {devices/lab_pin.sym} -20 100 0 0 {name=l50 lab=ya}
C {devices/lab_pin.sym} 20 130 0 0 {name=l51 lab=armed}
C {devices/lab_pin.sym} 20 100 0 0 {name=l52 lab=vddl}
T {arming cell, minimum size} 160 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 200 100 0 0 {name=Ma8 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 220 70 0 0 {name=l53 lab=armed}
C {devices/lab_pin.sym} 180 100 0 0 {name=l54 lab=ya}
C {devices/lab_pin.sym} 220 130 0 0 {name=l55 lab=vss}
C {devices/lab_pin.sym} 220 100 0 0 {name=l56 lab=vss}
T {gives fbi the arming load of refi} 360 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 100 0 0 {name=Mf1 W=0.84 L=0.35 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 420 70 0 0 {name=l57 lab=vddl}
C {devices/lab_pin.sym} 380 100 0 0 {name=l58 lab=fbi}
C {devices/lab_pin.sym} 420 130 0 0 {name=l59 lab=vddl}
C {devices/lab_pin.sym} 420 100 0 0 {name=l60 lab=vddl}
T {gives fbi the arming load of refi} 560 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 600 100 0 0 {name=Mf2 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 620 70 0 0 {name=l61 lab=vss}
C {devices/lab_pin.sym} 580 100 0 0 {name=l62 lab=fbi}
C {devices/lab_pin.sym} 620 130 0 0 {name=l63 lab=vss}
C {devices/lab_pin.sym} 620 100 0 0 {name=l64 lab=vss}
T {precharge, off the timing path} 760 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 800 100 0 0 {name=Mu1 W=0.42 L=0.35 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 820 70 0 0 {name=l65 lab=vddl}
C {devices/lab_pin.sym} 780 100 0 0 {name=l66 lab=rst}
C {devices/lab_pin.sym} 820 130 0 0 {name=l67 lab=xu1}
C {devices/lab_pin.sym} 820 100 0 0 {name=l68 lab=vddl}
T {precharge, off the timing path} 960 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1000 100 0 0 {name=Mu2 W=0.42 L=0.35 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1020 70 0 0 {name=l69 lab=xu1}
C {devices/lab_pin.sym} 980 100 0 0 {name=l70 lab=refi}
C {devices/lab_pin.sym} 1020 130 0 0 {name=l71 lab=xu}
C {devices/lab_pin.sym} 1020 100 0 0 {name=l72 lab=vddl}
T {reset pull-down, short path} 1160 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1200 100 0 0 {name=Mu3 W=0.84 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1220 70 0 0 {name=l73 lab=xu}
C {devices/lab_pin.sym} 1180 100 0 0 {name=l74 lab=rst}
C {devices/lab_pin.sym} 1220 130 0 0 {name=l75 lab=vss}
C {devices/lab_pin.sym} 1220 100 0 0 {name=l76 lab=vss}
T {restores y, short path} 1360 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1400 100 0 0 {name=Mu4 W=2 L=0.35 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1420 70 0 0 {name=l77 lab=vddl}
C {devices/lab_pin.sym} 1380 100 0 0 {name=l78 lab=xu}
C {devices/lab_pin.sym} 1420 130 0 0 {name=l79 lab=yu}
C {devices/lab_pin.sym} 1420 100 0 0 {name=l80 lab=vddl}
T {evaluates at the input edge} 1560 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1600 100 0 0 {name=Mu5 W=0.84 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1620 70 0 0 {name=l81 lab=yu}
C {devices/lab_pin.sym} 1580 100 0 0 {name=l82 lab=refi}
C {devices/lab_pin.sym} 1620 130 0 0 {name=l83 lab=yu1}
C {devices/lab_pin.sym} 1620 100 0 0 {name=l84 lab=vss}
T {evaluates at the input edge} 1760 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1800 100 0 0 {name=Mu6 W=0.84 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1820 70 0 0 {name=l85 lab=yu1}
C {devices/lab_pin.sym} 1780 100 0 0 {name=l86 lab=xu}
C {devices/lab_pin.sym} 1820 130 0 0 {name=l87 lab=vss}
C {devices/lab_pin.sym} 1820 100 0 0 {name=l88 lab=vss}
T {drives the pump shifter} 1960 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2000 100 0 0 {name=Mu7 W=1.5 L=0.35 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2020 70 0 0 {name=l89 lab=vddl}
C {devices/lab_pin.sym} 1980 100 0 0 {name=l90 lab=yu}
C {devices/lab_pin.sym} 2020 130 0 0 {name=l91 lab=up}
C {devices/lab_pin.sym} 2020 100 0 0 {name=l92 lab=vddl}
T {fast fall ends the pump pulse} 2160 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2200 100 0 0 {name=Mu8 W=0.84 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2220 70 0 0 {name=l93 lab=up}
C {devices/lab_pin.sym} 2180 100 0 0 {name=l94 lab=yu}
C {devices/lab_pin.sym} 2220 130 0 0 {name=l95 lab=vss}
C {devices/lab_pin.sym} 2220 100 0 0 {name=l96 lab=vss}
T {precharge, off the timing path} -40 390 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 500 0 0 {name=Md1 W=0.42 L=0.35 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 470 0 0 {name=l97 lab=vddl}
C {devices/lab_pin.sym} -20 500 0 0 {name=l98 lab=rst}
C {devices/lab_pin.sym} 20 530 0 0 {name=l99 lab=xd1}
C {devices/lab_pin.sym} 20 500 0 0 {name=l100 lab=vddl}
T {precharge, off the timing path} 160 390 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 500 0 0 {name=Md2 W=0.42 L=0.35 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 220 470 0 0 {name=l101 lab=xd1}
C {devices/lab_pin.sym} 180 500 0 0 {name=l102 lab=fbi}
C {devices/lab_pin.sym} 220 530 0 0 {name=l103 lab=xd}
C {devices/lab_pin.sym} 220 500 0 0 {name=l104 lab=vddl}
T {reset pull-down, short path} 360 390 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 500 0 0 {name=Md3 W=0.84 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 420 470 0 0 {name=l105 lab=xd}
C {devices/lab_pin.sym} 380 500 0 0 {name=l106 lab=rst}
C {devices/lab_pin.sym} 420 530 0 0 {name=l107 lab=vss}
C {devices/lab_pin.sym} 420 500 0 0 {name=l108 lab=vss}
T {restores y, short path} 560 390 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 600 500 0 0 {name=Md4 W=2 L=0.35 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 620 470 0 0 {name=l109 lab=vddl}
C {devices/lab_pin.sym} 580 500 0 0 {name=l110 lab=xd}
C {devices/lab_pin.sym} 620 530 0 0 {name=l111 lab=yd}
C {devices/lab_pin.sym} 620 500 0 0 {name=l112 lab=vddl}
T {evaluates at the input edge} 760 390 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 800 500 0 0 {name=Md5 W=0.84 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 820 470 0 0 {name=l113 lab=yd}
C {devices/lab_pin.sym} 780 500 0 0 {name=l114 lab=fbi}
C {devices/lab_pin.sym} 820 530 0 0 {name=l115 lab=yd1}
C {devices/lab_pin.sym} 820 500 0 0 {name=l116 lab=vss}
T {evaluates at the input edge} 960 390 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1000 500 0 0 {name=Md6 W=0.84 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1020 470 0 0 {name=l117 lab=yd1}
C {devices/lab_pin.sym} 980 500 0 0 {name=l118 lab=xd}
C {devices/lab_pin.sym} 1020 530 0 0 {name=l119 lab=vss}
C {devices/lab_pin.sym} 1020 500 0 0 {name=l120 lab=vss}
T {drives the pump shifter} 1160 390 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1200 500 0 0 {name=Md7 W=1.5 L=0.35 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1220 470 0 0 {name=l121 lab=vddl}
C {devices/lab_pin.sym} 1180 500 0 0 {name=l122 lab=yd}
C {devices/lab_pin.sym} 1220 530 0 0 {name=l123 lab=dn}
C {devices/lab_pin.sym} 1220 500 0 0 {name=l124 lab=vddl}
T {fast fall ends the pump pulse} 1360 390 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1400 500 0 0 {name=Md8 W=0.84 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1420 470 0 0 {name=l125 lab=dn}
C {devices/lab_pin.sym} 1380 500 0 0 {name=l126 lab=yd}
C {devices/lab_pin.sym} 1420 530 0 0 {name=l127 lab=vss}
C {devices/lab_pin.sym} 1420 500 0 0 {name=l128 lab=vss}
T {wide series pair, fast reset rise} 1560 390 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1600 500 0 0 {name=Mr1 W=2 L=0.35 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1620 470 0 0 {name=l129 lab=vddl}
C {devices/lab_pin.sym} 1580 500 0 0 {name=l130 lab=yu}
C {devices/lab_pin.sym} 1620 530 0 0 {name=l131 lab=rst1}
C {devices/lab_pin.sym} 1620 500 0 0 {name=l132 lab=vddl}
T {wide series pair, fast reset rise} 1760 390 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1800 500 0 0 {name=Mr2 W=2 L=0.35 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1820 470 0 0 {name=l133 lab=rst1}
C {devices/lab_pin.sym} 1780 500 0 0 {name=l134 lab=yd}
C {devices/lab_pin.sym} 1820 530 0 0 {name=l135 lab=rst}
C {devices/lab_pin.sym} 1820 500 0 0 {name=l136 lab=vddl}
T {holds reset until armed} 1960 390 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2000 500 0 0 {name=Mr3 W=0.84 L=0.35 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2020 470 0 0 {name=l137 lab=vddl}
C {devices/lab_pin.sym} 1980 500 0 0 {name=l138 lab=armed}
C {devices/lab_pin.sym} 2020 530 0 0 {name=l139 lab=rst}
C {devices/lab_pin.sym} 2020 500 0 0 {name=l140 lab=vddl}
T {releases reset, not timing critical} 2160 390 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2200 500 0 0 {name=Mr4 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2220 470 0 0 {name=l141 lab=rst}
C {devices/lab_pin.sym} 2180 500 0 0 {name=l142 lab=yu}
C {devices/lab_pin.sym} 2220 530 0 0 {name=l143 lab=rst2}
C {devices/lab_pin.sym} 2220 500 0 0 {name=l144 lab=vss}
T {releases reset, not timing critical} -40 790 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 900 0 0 {name=Mr5 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 870 0 0 {name=l145 lab=rst}
C {devices/lab_pin.sym} -20 900 0 0 {name=l146 lab=yd}
C {devices/lab_pin.sym} 20 930 0 0 {name=l147 lab=rst2}
C {devices/lab_pin.sym} 20 900 0 0 {name=l148 lab=vss}
T {releases reset, not timing critical} 160 790 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 200 900 0 0 {name=Mr6 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 220 870 0 0 {name=l149 lab=rst2}
C {devices/lab_pin.sym} 180 900 0 0 {name=l150 lab=armed}
C {devices/lab_pin.sym} 220 930 0 0 {name=l151 lab=vss}
C {devices/lab_pin.sym} 220 900 0 0 {name=l152 lab=vss}
T {keeps xu while up is high} 360 790 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 900 0 0 {name=Mu9 W=0.42 L=0.35 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 420 870 0 0 {name=l153 lab=xu1}
C {devices/lab_pin.sym} 380 900 0 0 {name=l154 lab=yu}
C {devices/lab_pin.sym} 420 930 0 0 {name=l155 lab=xu}
C {devices/lab_pin.sym} 420 900 0 0 {name=l156 lab=vddl}
T {weak, loses the race to the yu evaluation} 560 790 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 900 0 0 {name=Mu10 W=0.42 L=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 870 0 0 {name=l157 lab=xu}
C {devices/lab_pin.sym} 580 900 0 0 {name=l158 lab=yu}
C {devices/lab_pin.sym} 620 930 0 0 {name=l159 lab=xu2}
C {devices/lab_pin.sym} 620 900 0 0 {name=l160 lab=vss}
T {weak, loses the race to the yu evaluation} 760 790 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 900 0 0 {name=Mu11 W=0.42 L=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 870 0 0 {name=l161 lab=xu2}
C {devices/lab_pin.sym} 780 900 0 0 {name=l162 lab=refi}
C {devices/lab_pin.sym} 820 930 0 0 {name=l163 lab=vss}
C {devices/lab_pin.sym} 820 900 0 0 {name=l164 lab=vss}
T {keeps yu high before evaluation} 960 790 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1000 900 0 0 {name=Mu12 W=0.42 L=0.35 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1020 870 0 0 {name=l165 lab=vddl}
C {devices/lab_pin.sym} 980 900 0 0 {name=l166 lab=refi}
C {devices/lab_pin.sym} 1020 930 0 0 {name=l167 lab=yu2}
C {devices/lab_pin.sym} 1020 900 0 0 {name=l168 lab=vddl}
T {keeps yu high before evaluation} 1160 790 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1200 900 0 0 {name=Mu13 W=0.42 L=0.35 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1220 870 0 0 {name=l169 lab=yu2}
C {devices/lab_pin.sym} 1180 900 0 0 {name=l170 lab=up}
C {devices/lab_pin.sym} 1220 930 0 0 {name=l171 lab=yu}
C {devices/lab_pin.sym} 1220 900 0 0 {name=l172 lab=vddl}
T {keeps yu low until reset} 1360 790 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1400 900 0 0 {name=Mu14 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1420 870 0 0 {name=l173 lab=yu}
C {devices/lab_pin.sym} 1380 900 0 0 {name=l174 lab=up}
C {devices/lab_pin.sym} 1420 930 0 0 {name=l175 lab=yu1}
C {devices/lab_pin.sym} 1420 900 0 0 {name=l176 lab=vss}
T {keeps xd while dn is high} 1560 790 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1600 900 0 0 {name=Md9 W=0.42 L=0.35 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1620 870 0 0 {name=l177 lab=xd1}
C {devices/lab_pin.sym} 1580 900 0 0 {name=l178 lab=yd}
C {devices/lab_pin.sym} 1620 930 0 0 {name=l179 lab=xd}
C {devices/lab_pin.sym} 1620 900 0 0 {name=l180 lab=vddl}
T {weak, loses the race to the yd evaluation} 1760 790 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 900 0 0 {name=Md10 W=0.42 L=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1820 870 0 0 {name=l181 lab=xd}
C {devices/lab_pin.sym} 1780 900 0 0 {name=l182 lab=yd}
C {devices/lab_pin.sym} 1820 930 0 0 {name=l183 lab=xd2}
C {devices/lab_pin.sym} 1820 900 0 0 {name=l184 lab=vss}
T {weak, loses the race to the yd evaluation} 1960 790 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2000 900 0 0 {name=Md11 W=0.42 L=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2020 870 0 0 {name=l185 lab=xd2}
C {devices/lab_pin.sym} 1980 900 0 0 {name=l186 lab=fbi}
C {devices/lab_pin.sym} 2020 930 0 0 {name=l187 lab=vss}
C {devices/lab_pin.sym} 2020 900 0 0 {name=l188 lab=vss}
T {keeps yd high before evaluation} 2160 790 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2200 900 0 0 {name=Md12 W=0.42 L=0.35 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2220 870 0 0 {name=l189 lab=vddl}
C {devices/lab_pin.sym} 2180 900 0 0 {name=l190 lab=fbi}
C {devices/lab_pin.sym} 2220 930 0 0 {name=l191 lab=yd2}
C {devices/lab_pin.sym} 2220 900 0 0 {name=l192 lab=vddl}
T {keeps yd high before evaluation} -40 1190 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 1300 0 0 {name=Md13 W=0.42 L=0.35 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 1270 0 0 {name=l193 lab=yd2}
C {devices/lab_pin.sym} -20 1300 0 0 {name=l194 lab=dn}
C {devices/lab_pin.sym} 20 1330 0 0 {name=l195 lab=yd}
C {devices/lab_pin.sym} 20 1300 0 0 {name=l196 lab=vddl}
T {keeps yd low until reset} 160 1190 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 200 1300 0 0 {name=Md14 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 220 1270 0 0 {name=l197 lab=yd}
C {devices/lab_pin.sym} 180 1300 0 0 {name=l198 lab=dn}
C {devices/lab_pin.sym} 220 1330 0 0 {name=l199 lab=yd1}
C {devices/lab_pin.sym} 220 1300 0 0 {name=l200 lab=vss}
T {keeps xa once the first ref edge is seen} 360 1190 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 1300 0 0 {name=Ma9 W=0.42 L=0.35 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 420 1270 0 0 {name=l201 lab=xa1}
C {devices/lab_pin.sym} 380 1300 0 0 {name=l202 lab=ya}
C {devices/lab_pin.sym} 420 1330 0 0 {name=l203 lab=xa}
C {devices/lab_pin.sym} 420 1300 0 0 {name=l204 lab=vddl}
T {weak, loses the race to the ya evaluation} 560 1190 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 1300 0 0 {name=Ma10 W=0.42 L=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 1270 0 0 {name=l205 lab=xa}
C {devices/lab_pin.sym} 580 1300 0 0 {name=l206 lab=ya}
C {devices/lab_pin.sym} 620 1330 0 0 {name=l207 lab=xa2}
C {devices/lab_pin.sym} 620 1300 0 0 {name=l208 lab=vss}
T {weak, loses the race to the ya evaluation} 760 1190 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 1300 0 0 {name=Ma11 W=0.42 L=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 1270 0 0 {name=l209 lab=xa2}
C {devices/lab_pin.sym} 780 1300 0 0 {name=l210 lab=refi}
C {devices/lab_pin.sym} 820 1330 0 0 {name=l211 lab=vss}
C {devices/lab_pin.sym} 820 1300 0 0 {name=l212 lab=vss}
T {keeps ya high until the ref edge ends} 960 1190 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1000 1300 0 0 {name=Ma12 W=0.42 L=0.35 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1020 1270 0 0 {name=l213 lab=vddl}
C {devices/lab_pin.sym} 980 1300 0 0 {name=l214 lab=refi}
C {devices/lab_pin.sym} 1020 1330 0 0 {name=l215 lab=ya2}
C {devices/lab_pin.sym} 1020 1300 0 0 {name=l216 lab=vddl}
T {keeps ya high until the ref edge ends} 1160 1190 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1200 1300 0 0 {name=Ma13 W=0.42 L=0.35 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1220 1270 0 0 {name=l217 lab=ya2}
C {devices/lab_pin.sym} 1180 1300 0 0 {name=l218 lab=armed}
C {devices/lab_pin.sym} 1220 1330 0 0 {name=l219 lab=ya}
C {devices/lab_pin.sym} 1220 1300 0 0 {name=l220 lab=vddl}
T {keeps ya low once armed} 1360 1190 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1400 1300 0 0 {name=Ma14 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1420 1270 0 0 {name=l221 lab=ya}
C {devices/lab_pin.sym} 1380 1300 0 0 {name=l222 lab=armed}
C {devices/lab_pin.sym} 1420 1330 0 0 {name=l223 lab=ya1}
C {devices/lab_pin.sym} 1420 1300 0 0 {name=l224 lab=vss}
T {gives fbi the arming keeper load of refi} 1560 1190 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 1300 0 0 {name=Mf3 W=0.42 L=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 1270 0 0 {name=l225 lab=vss}
C {devices/lab_pin.sym} 1580 1300 0 0 {name=l226 lab=fbi}
C {devices/lab_pin.sym} 1620 1330 0 0 {name=l227 lab=vss}
C {devices/lab_pin.sym} 1620 1300 0 0 {name=l228 lab=vss}
T {gives fbi the arming keeper load of refi} 1760 1190 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1800 1300 0 0 {name=Mf4 W=0.42 L=0.35 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1820 1270 0 0 {name=l229 lab=vddl}
C {devices/lab_pin.sym} 1780 1300 0 0 {name=l230 lab=fbi}
C {devices/lab_pin.sym} 1820 1330 0 0 {name=l231 lab=vddl}
C {devices/lab_pin.sym} 1820 1300 0 0 {name=l232 lab=vddl}
