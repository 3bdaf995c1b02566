v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -600 -600 0 0 {name=p1 lab=start_b}
C {devices/ipin.sym} -600 -560 0 0 {name=p2 lab=clear}
C {devices/ipin.sym} -600 -520 0 0 {name=p3 lab=tb}
C {devices/ipin.sym} -600 -480 0 0 {name=p4 lab=tick}
C {devices/opin.sym} -600 -440 0 0 {name=p5 lab=idle_b}
C {devices/opin.sym} -600 -400 0 0 {name=p6 lab=done}
C {devices/opin.sym} -600 -360 0 0 {name=p7 lab=rearm}
C {devices/iopin.sym} -600 -320 0 0 {name=p8 lab=vddl}
C {devices/iopin.sym} -600 -280 0 0 {name=p9 lab=vss}
T {pass counter: q1 toggles as tick falls, one stage ahead of tb, q2 as q1 falls} -40 140 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 260 0 0 {name=M1 W=3.0 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 230 0 0 {name=l1 lab=vddl}
C {devices/lab_pin.sym} -20 260 0 0 {name=l2 lab=tick}
C {devices/lab_pin.sym} 20 290 0 0 {name=l3 lab=c1}
C {devices/lab_pin.sym} 20 260 0 0 {name=l4 lab=vddl}
T {sharp clock for the counter} -40 310 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 200 260 0 0 {name=M2 W=1.0 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 220 230 0 0 {name=l5 lab=c1}
C {devices/lab_pin.sym} 180 260 0 0 {name=l6 lab=tick}
C {devices/lab_pin.sym} 220 290 0 0 {name=l7 lab=vss}
C {devices/lab_pin.sym} 220 260 0 0 {name=l8 lab=vss}
T {sharp clock for the counter} 160 310 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 260 0 0 {name=M3 W=3.0 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 230 0 0 {name=l9 lab=vddl}
C {devices/lab_pin.sym} 380 260 0 0 {name=l10 lab=c1}
C {devices/lab_pin.sym} 420 290 0 0 {name=l11 lab=c2}
C {devices/lab_pin.sym} 420 260 0 0 {name=l12 lab=vddl}
T {sharp clock for the counter} 360 310 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 600 260 0 0 {name=M4 W=1.0 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 620 230 0 0 {name=l13 lab=c2}
C {devices/lab_pin.sym} 580 260 0 0 {name=l14 lab=c1}
C {devices/lab_pin.sym} 620 290 0 0 {name=l15 lab=vss}
C {devices/lab_pin.sym} 620 260 0 0 {name=l16 lab=vss}
T {sharp clock for the counter} 560 310 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 800 260 0 0 {name=M5 W=1.0 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 820 230 0 0 {name=l17 lab=m1}
C {devices/lab_pin.sym} 780 260 0 0 {name=l18 lab=c2}
C {devices/lab_pin.sym} 820 290 0 0 {name=l19 lab=d1}
C {devices/lab_pin.sym} 820 260 0 0 {name=l20 lab=vss}
T {master pass gate} 760 310 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1000 260 0 0 {name=M6 W=2.0 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1020 230 0 0 {name=l21 lab=d1}
C {devices/lab_pin.sym} 980 260 0 0 {name=l22 lab=c1}
C {devices/lab_pin.sym} 1020 290 0 0 {name=l23 lab=m1}
C {devices/lab_pin.sym} 1020 260 0 0 {name=l24 lab=vddl}
T {master pass gate} 960 310 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 260 0 0 {name=M7 W=2.0 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 230 0 0 {name=l25 lab=vddl}
C {devices/lab_pin.sym} 1180 260 0 0 {name=l26 lab=m1}
C {devices/lab_pin.sym} 1220 290 0 0 {name=l27 lab=m1b}
C {devices/lab_pin.sym} 1220 260 0 0 {name=l28 lab=vddl}
T {master} 1160 310 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1400 260 0 0 {name=M8 W=1.0 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1420 230 0 0 {name=l29 lab=m1b}
C {devices/lab_pin.sym} 1380 260 0 0 {name=l30 lab=m1}
C {devices/lab_pin.sym} 1420 290 0 0 {name=l31 lab=vss}
C {devices/lab_pin.sym} 1420 260 0 0 {name=l32 lab=vss}
T {master} 1360 310 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1600 260 0 0 {name=M9 W=0.42 L=1.0 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 230 0 0 {name=l33 lab=vddl}
C {devices/lab_pin.sym} 1580 260 0 0 {name=l34 lab=m1b}
C {devices/lab_pin.sym} 1620 290 0 0 {name=l35 lab=m1}
C {devices/lab_pin.sym} 1620 260 0 0 {name=l36 lab=vddl}
T {weak master keeper} 1560 310 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 260 0 0 {name=M10 W=0.42 L=1.0 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1820 230 0 0 {name=l37 lab=m1}
C {devices/lab_pin.sym} 1780 260 0 0 {name=l38 lab=m1b}
C {devices/lab_pin.sym} 1820 290 0 0 {name=l39 lab=vss}
C {devices/lab_pin.sym} 1820 260 0 0 {name=l40 lab=vss}
T {weak master keeper} 1760 310 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2000 260 0 0 {name=M11 W=1.0 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2020 230 0 0 {name=l41 lab=s1}
C {devices/lab_pin.sym} 1980 260 0 0 {name=l42 lab=c1}
C {devices/lab_pin.sym} 2020 290 0 0 {name=l43 lab=m1b}
C {devices/lab_pin.sym} 2020 260 0 0 {name=l44 lab=vss}
T {slave pass gate} 1960 310 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2200 260 0 0 {name=M12 W=2.0 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2220 230 0 0 {name=l45 lab=m1b}
C {devices/lab_pin.sym} 2180 260 0 0 {name=l46 lab=c2}
C {devices/lab_pin.sym} 2220 290 0 0 {name=l47 lab=s1}
C {devices/lab_pin.sym} 2220 260 0 0 {name=l48 lab=vddl}
T {slave pass gate} 2160 310 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2400 260 0 0 {name=M13 W=2.0 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2420 230 0 0 {name=l49 lab=vddl}
C {devices/lab_pin.sym} 2380 260 0 0 {name=l50 lab=s1}
C {devices/lab_pin.sym} 2420 290 0 0 {name=l51 lab=s1b}
C {devices/lab_pin.sym} 2420 260 0 0 {name=l52 lab=vddl}
T {slave} 2360 310 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2600 260 0 0 {name=M14 W=1.0 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2620 230 0 0 {name=l53 lab=s1b}
C {devices/lab_pin.sym} 2580 260 0 0 {name=l54 lab=s1}
C {devices/lab_pin.sym} 2620 290 0 0 {name=l55 lab=vss}
C {devices/lab_pin.sym} 2620 260 0 0 {name=l56 lab=vss}
T {slave} 2560 310 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2800 260 0 0 {name=M15 W=0.42 L=1.0 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2820 230 0 0 {name=l57 lab=vddl}
C {devices/lab_pin.sym} 2780 260 0 0 {name=l58 lab=s1b}
C {devices/lab_pin.sym} 2820 290 0 0 {name=l59 lab=s1}
C {devices/lab_pin.sym} 2820 260 0 0 {name=l60 lab=vddl}
T {weak slave keeper} 2760 310 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3000 260 0 0 {name=M16 W=0.42 L=1.0 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3020 230 0 0 {name=l61 lab=s1}
C {devices/lab_pin.sym} 2980 260 0 0 {name=l62 lab=s1b}
C {devices/lab_pin.sym} 3020 290 0 0 {name=l63 lab=vss}
C {devices/lab_pin.sym} 3020 260 0 0 {name=l64 lab=vss}
T {weak slave keeper} 2960 310 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3200 260 0 0 {name=M17 W=3.0 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3220 230 0 0 {name=l65 lab=vddl}
C {devices/lab_pin.sym} 3180 260 0 0 {name=l66 lab=s1b}
C {devices/lab_pin.sym} 3220 290 0 0 {name=l67 lab=d1}
C {devices/lab_pin.sym} 3220 260 0 0 {name=l68 lab=vddl}
T {toggle input and next clock} 3160 310 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 3400 260 0 0 {name=M18 W=1.0 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 3420 230 0 0 {name=l69 lab=d1}
C {devices/lab_pin.sym} 3380 260 0 0 {name=l70 lab=s1b}
C {devices/lab_pin.sym} 3420 290 0 0 {name=l71 lab=vss}
C {devices/lab_pin.sym} 3420 260 0 0 {name=l72 lab=vss}
T {toggle input and next clock} 3360 310 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 3600 260 0 0 {name=M19 W=0.5 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 3620 230 0 0 {name=l73 lab=s1}
C {devices/lab_pin.sym} 3580 260 0 0 {name=l74 lab=start_b}
C {devices/lab_pin.sym} 3620 290 0 0 {name=l75 lab=vss}
C {devices/lab_pin.sym} 3620 260 0 0 {name=l76 lab=vss}
T {clears the count between conversions} 3560 310 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 3800 260 0 0 {name=M20 W=0.5 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 3820 230 0 0 {name=l77 lab=s1}
C {devices/lab_pin.sym} 3780 260 0 0 {name=l78 lab=clear}
C {devices/lab_pin.sym} 3820 290 0 0 {name=l79 lab=vss}
C {devices/lab_pin.sym} 3820 260 0 0 {name=l80 lab=vss}
T {clears the count on clear} 3760 310 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 4000 260 0 0 {name=M21 W=0.5 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 4020 230 0 0 {name=l81 lab=m1}
C {devices/lab_pin.sym} 3980 260 0 0 {name=l82 lab=start_b}
C {devices/lab_pin.sym} 4020 290 0 0 {name=l83 lab=vss}
C {devices/lab_pin.sym} 4020 260 0 0 {name=l84 lab=vss}
T {clears the master between conversions} 3960 310 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 520 0 0 {name=M22 W=0.5 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 490 0 0 {name=l85 lab=m1}
C {devices/lab_pin.sym} -20 520 0 0 {name=l86 lab=clear}
C {devices/lab_pin.sym} 20 550 0 0 {name=l87 lab=vss}
C {devices/lab_pin.sym} 20 520 0 0 {name=l88 lab=vss}
T {clears the master on clear} -40 570 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 200 520 0 0 {name=M23 W=1.0 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 220 490 0 0 {name=l89 lab=m2}
C {devices/lab_pin.sym} 180 520 0 0 {name=l90 lab=d1}
C {devices/lab_pin.sym} 220 550 0 0 {name=l91 lab=d2}
C {devices/lab_pin.sym} 220 520 0 0 {name=l92 lab=vss}
T {master pass gate} 160 570 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 520 0 0 {name=M24 W=2.0 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 490 0 0 {name=l93 lab=d2}
C {devices/lab_pin.sym} 380 520 0 0 {name=l94 lab=s1b}
C {devices/lab_pin.sym} 420 550 0 0 {name=l95 lab=m2}
C {devices/lab_pin.sym} 420 520 0 0 {name=l96 lab=vddl}
T {master pass gate} 360 570 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 520 0 0 {name=M25 W=2.0 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 490 0 0 {name=l97 lab=vddl}
C {devices/lab_pin.sym} 580 520 0 0 {name=l98 lab=m2}
C {devices/lab_pin.sym} 620 550 0 0 {name=l99 lab=m2b}
C {devices/lab_pin.sym} 620 520 0 0 {name=l100 lab=vddl}
T {master} 560 570 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 800 520 0 0 {name=M26 W=1.0 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 820 490 0 0 {name=l101 lab=m2b}
C {devices/lab_pin.sym} 780 520 0 0 {name=l102 lab=m2}
C {devices/lab_pin.sym} 820 550 0 0 {name=l103 lab=vss}
C {devices/lab_pin.sym} 820 520 0 0 {name=l104 lab=vss}
T {master} 760 570 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1000 520 0 0 {name=M27 W=0.42 L=1.0 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1020 490 0 0 {name=l105 lab=vddl}
C {devices/lab_pin.sym} 980 520 0 0 {name=l106 lab=m2b}
C {devices/lab_pin.sym} 1020 550 0 0 {name=l107 lab=m2}
C {devices/lab_pin.sym} 1020 520 0 0 {name=l108 lab=vddl}
T {weak master keeper} 960 570 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 520 0 0 {name=M28 W=0.42 L=1.0 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 490 0 0 {name=l109 lab=m2}
C {devices/lab_pin.sym} 1180 520 0 0 {name=l110 lab=m2b}
C {devices/lab_pin.sym} 1220 550 0 0 {name=l111 lab=vss}
C {devices/lab_pin.sym} 1220 520 0 0 {name=l112 lab=vss}
T {weak master keeper} 1160 570 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1400 520 0 0 {name=M29 W=1.0 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1420 490 0 0 {name=l113 lab=s2}
C {devices/lab_pin.sym} 1380 520 0 0 {name=l114 lab=s1b}
C {devices/lab_pin.sym} 1420 550 0 0 {name=l115 lab=m2b}
C {devices/lab_pin.sym} 1420 520 0 0 {name=l116 lab=vss}
T {slave pass gate} 1360 570 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1600 520 0 0 {name=M30 W=2.0 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 490 0 0 {name=l117 lab=m2b}
C {devices/lab_pin.sym} 1580 520 0 0 {name=l118 lab=d1}
C {devices/lab_pin.sym} 1620 550 0 0 {name=l119 lab=s2}
C {devices/lab_pin.sym} 1620 520 0 0 {name=l120 lab=vddl}
T {slave pass gate} 1560 570 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1800 520 0 0 {name=M31 W=2.0 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1820 490 0 0 {name=l121 lab=vddl}
C {devices/lab_pin.sym} 1780 520 0 0 {name=l122 lab=s2}
C {devices/lab_pin.sym} 1820 550 0 0 {name=l123 lab=s2b}
C {devices/lab_pin.sym} 1820 520 0 0 {name=l124 lab=vddl}
T {slave} 1760 570 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2000 520 0 0 {name=M32 W=1.0 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2020 490 0 0 {name=l125 lab=s2b}
C {devices/lab_pin.sym} 1980 520 0 0 {name=l126 lab=s2}
C {devices/lab_pin.sym} 2020 550 0 0 {name=l127 lab=vss}
C {devices/lab_pin.sym} 2020 520 0 0 {name=l128 lab=vss}
T {slave} 1960 570 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2200 520 0 0 {name=M33 W=0.42 L=1.0 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2220 490 0 0 {name=l129 lab=vddl}
C {devices/lab_pin.sym} 2180 520 0 0 {name=l130 lab=s2b}
C {devices/lab_pin.sym} 2220 550 0 0 {name=l131 lab=s2}
C {devices/lab_pin.sym} 2220 520 0 0 {name=l132 lab=vddl}
T {weak slave keeper} 2160 570 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2400 520 0 0 {name=M34 W=0.42 L=1.0 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2420 490 0 0 {name=l133 lab=s2}
C {devices/lab_pin.sym} 2380 520 0 0 {name=l134 lab=s2b}
C {devices/lab_pin.sym} 2420 550 0 0 {name=l135 lab=vss}
C {devices/lab_pin.sym} 2420 520 0 0 {name=l136 lab=vss}
T {weak slave keeper} 2360 570 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2600 520 0 0 {name=M35 W=3.0 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2620 490 0 0 {name=l137 lab=vddl}
C {devices/lab_pin.sym} 2580 520 0 0 {name=l138 lab=s2b}
C {devices/lab_pin.sym} 2620 550 0 0 {name=l139 lab=d2}
C {devices/lab_pin.sym} 2620 520 0 0 {name=l140 lab=vddl}
T {toggle input and next clock} 2560 570 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2800 520 0 0 {name=M36 W=1.0 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2820 490 0 0 {name=l141 lab=d2}
C {devices/lab_pin.sym} 2780 520 0 0 {name=l142 lab=s2b}
C {devices/lab_pin.sym} 2820 550 0 0 {name=l143 lab=vss}
C {devices/lab_pin.sym} 2820 520 0 0 {name=l144 lab=vss}
T {toggle input and next clock} 2760 570 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 3000 520 0 0 {name=M37 W=0.5 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 3020 490 0 0 {name=l145 lab=m2b}
C {devices/lab_pin.sym} 2980 520 0 0 {name=l146 lab=start_b}
C {devices/lab_pin.sym} 3020 550 0 0 {name=l147 lab=vss}
C {devices/lab_pin.sym} 3020 520 0 0 {name=l148 lab=vss}
T {clears the count between conversions} 2960 570 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 3200 520 0 0 {name=M38 W=0.5 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 3220 490 0 0 {name=l149 lab=m2b}
C {devices/lab_pin.sym} 3180 520 0 0 {name=l150 lab=clear}
C {devices/lab_pin.sym} 3220 550 0 0 {name=l151 lab=vss}
C {devices/lab_pin.sym} 3220 520 0 0 {name=l152 lab=vss}
T {clears the count on clear} 3160 570 0 0 0.2 0.2 {}
T {idle latch, set between the seventh and eighth tb edges} -40 660 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 780 0 0 {name=M39 W=1.5 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 750 0 0 {name=l153 lab=idle_b}
C {devices/lab_pin.sym} -20 780 0 0 {name=l154 lab=s1b}
C {devices/lab_pin.sym} 20 810 0 0 {name=l155 lab=i1}
C {devices/lab_pin.sym} 20 780 0 0 {name=l156 lab=vss}
T {set stack: q1 low} -40 830 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 200 780 0 0 {name=M40 W=1.5 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 220 750 0 0 {name=l157 lab=i1}
C {devices/lab_pin.sym} 180 780 0 0 {name=l158 lab=m1}
C {devices/lab_pin.sym} 220 810 0 0 {name=l159 lab=i2}
C {devices/lab_pin.sym} 220 780 0 0 {name=l160 lab=vss}
T {set stack: next q1 high} 160 830 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 780 0 0 {name=M41 W=1.5 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 420 750 0 0 {name=l161 lab=i2}
C {devices/lab_pin.sym} 380 780 0 0 {name=l162 lab=m2}
C {devices/lab_pin.sym} 420 810 0 0 {name=l163 lab=vss}
C {devices/lab_pin.sym} 420 780 0 0 {name=l164 lab=vss}
T {set stack: next q2 low} 360 830 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 780 0 0 {name=M42 W=1.0 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 750 0 0 {name=l165 lab=vddl}
C {devices/lab_pin.sym} 580 780 0 0 {name=l166 lab=idle}
C {devices/lab_pin.sym} 620 810 0 0 {name=l167 lab=idle_b}
C {devices/lab_pin.sym} 620 780 0 0 {name=l168 lab=vddl}
T {keeper, the stack overrides it} 560 830 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 780 0 0 {name=M43 W=0.42 L=1.0 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 750 0 0 {name=l169 lab=idle_b}
C {devices/lab_pin.sym} 780 780 0 0 {name=l170 lab=idle}
C {devices/lab_pin.sym} 820 810 0 0 {name=l171 lab=vss}
C {devices/lab_pin.sym} 820 780 0 0 {name=l172 lab=vss}
T {keeper, the stack overrides it} 760 830 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1000 780 0 0 {name=M44 W=1.0 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1020 750 0 0 {name=l173 lab=vddl}
C {devices/lab_pin.sym} 980 780 0 0 {name=l174 lab=idle_b}
C {devices/lab_pin.sym} 1020 810 0 0 {name=l175 lab=idle}
C {devices/lab_pin.sym} 1020 780 0 0 {name=l176 lab=vddl}
T {weak, the resets override it} 960 830 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1200 780 0 0 {name=M45 W=0.5 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1220 750 0 0 {name=l177 lab=idle}
C {devices/lab_pin.sym} 1180 780 0 0 {name=l178 lab=idle_b}
C {devices/lab_pin.sym} 1220 810 0 0 {name=l179 lab=vss}
C {devices/lab_pin.sym} 1220 780 0 0 {name=l180 lab=vss}
T {weak, the resets override it} 1160 830 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1400 780 0 0 {name=M46 W=1.0 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1420 750 0 0 {name=l181 lab=idle}
C {devices/lab_pin.sym} 1380 780 0 0 {name=l182 lab=start_b}
C {devices/lab_pin.sym} 1420 810 0 0 {name=l183 lab=vss}
C {devices/lab_pin.sym} 1420 780 0 0 {name=l184 lab=vss}
T {cleared between conversions} 1360 830 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1600 780 0 0 {name=M47 W=1.0 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1620 750 0 0 {name=l185 lab=idle}
C {devices/lab_pin.sym} 1580 780 0 0 {name=l186 lab=clear}
C {devices/lab_pin.sym} 1620 810 0 0 {name=l187 lab=vss}
C {devices/lab_pin.sym} 1620 780 0 0 {name=l188 lab=vss}
T {cleared on clear} 1560 830 0 0 0.2 0.2 {}
T {done after the eighth pass, once the line and reads have settled} -40 920 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1040 0 0 {name=M48 W=1.0 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 1010 0 0 {name=l189 lab=vddl}
C {devices/lab_pin.sym} -20 1040 0 0 {name=l190 lab=idle}
C {devices/lab_pin.sym} 20 1070 0 0 {name=l191 lab=nd}
C {devices/lab_pin.sym} 20 1040 0 0 {name=l192 lab=vddl}
T {done gate} -40 1090 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 1040 0 0 {name=M49 W=1.0 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 1010 0 0 {name=l193 lab=vddl}
C {devices/lab_pin.sym} 180 1040 0 0 {name=l194 lab=tb}
C {devices/lab_pin.sym} 220 1070 0 0 {name=l195 lab=nd}
C {devices/lab_pin.sym} 220 1040 0 0 {name=l196 lab=vddl}
T {done gate} 160 1090 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 1040 0 0 {name=M50 W=1.0 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 420 1010 0 0 {name=l197 lab=nd}
C {devices/lab_pin.sym} 380 1040 0 0 {name=l198 lab=idle}
C {devices/lab_pin.sym} 420 1070 0 0 {name=l199 lab=nd1}
C {devices/lab_pin.sym} 420 1040 0 0 {name=l200 lab=vss}
T {done gate} 360 1090 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 600 1040 0 0 {name=M51 W=1.0 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 620 1010 0 0 {name=l201 lab=nd1}
C {devices/lab_pin.sym} 580 1040 0 0 {name=l202 lab=tb}
C {devices/lab_pin.sym} 620 1070 0 0 {name=l203 lab=vss}
C {devices/lab_pin.sym} 620 1040 0 0 {name=l204 lab=vss}
T {done gate} 560 1090 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 800 1040 0 0 {name=R1 W=0.35 L=8 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 800 1010 0 0 {name=l205 lab=nd}
C {devices/lab_pin.sym} 800 1070 0 0 {name=l206 lab=ndr}
C {devices/lab_pin.sym} 780 1040 0 0 {name=l207 lab=vss}
T {delays done past the last pass} 760 1090 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1000 1040 0 0 {name=C1 model=cap_mim_m3_1 W=3 L=3 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1000 1010 0 0 {name=l208 lab=ndr}
C {devices/lab_pin.sym} 1000 1070 0 0 {name=l209 lab=vss}
T {delays done past the last pass} 960 1090 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 1040 0 0 {name=M52 W=3.0 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 1010 0 0 {name=l210 lab=vddl}
C {devices/lab_pin.sym} 1180 1040 0 0 {name=l211 lab=ndr}
C {devices/lab_pin.sym} 1220 1070 0 0 {name=l212 lab=done}
C {devices/lab_pin.sym} 1220 1040 0 0 {name=l213 lab=vddl}
T {drives one level shifter} 1160 1090 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1400 1040 0 0 {name=M53 W=1.0 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1420 1010 0 0 {name=l214 lab=done}
C {devices/lab_pin.sym} 1380 1040 0 0 {name=l215 lab=ndr}
C {devices/lab_pin.sym} 1420 1070 0 0 {name=l216 lab=vss}
C {devices/lab_pin.sym} 1420 1040 0 0 {name=l217 lab=vss}
T {drives one level shifter} 1360 1090 0 0 0.2 0.2 {}
T {rearm from a little over 1 ns to about 2 ns after done} -40 1180 0 0 0.3 0.3 {}
C {sky130_fd_pr/res_high_po.sym} 0 1300 0 0 {name=R2 W=0.35 L=54 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 1270 0 0 {name=l218 lab=done}
C {devices/lab_pin.sym} 0 1330 0 0 {name=l219 lab=x1}
C {devices/lab_pin.sym} -20 1300 0 0 {name=l220 lab=vss}
T {rearm starts 1 ns after done} -40 1350 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 200 1300 0 0 {name=C2 model=cap_mim_m3_1 W=4 L=4 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 200 1270 0 0 {name=l221 lab=x1}
C {devices/lab_pin.sym} 200 1330 0 0 {name=l222 lab=vss}
T {rearm starts 1 ns after done} 160 1350 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 400 1300 0 0 {name=R3 W=0.35 L=160 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 400 1270 0 0 {name=l223 lab=nd}
C {devices/lab_pin.sym} 400 1330 0 0 {name=l224 lab=x2}
C {devices/lab_pin.sym} 380 1300 0 0 {name=l225 lab=vss}
T {rearm about 4.6 ns wide at tt, full height at slow} 360 1350 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 600 1300 0 0 {name=C3 model=cap_mim_m3_1 W=4 L=4 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 600 1270 0 0 {name=l226 lab=x2}
C {devices/lab_pin.sym} 600 1330 0 0 {name=l227 lab=vss}
T {rearm about 4.6 ns wide at tt, full height at slow} 560 1350 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 1300 0 0 {name=M54 W=1.0 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 1270 0 0 {name=l228 lab=vddl}
C {devices/lab_pin.sym} 780 1300 0 0 {name=l229 lab=x1}
C {devices/lab_pin.sym} 820 1330 0 0 {name=l230 lab=x1b}
C {devices/lab_pin.sym} 820 1300 0 0 {name=l231 lab=vddl}
T {squares the slow rc edge} 760 1350 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1000 1300 0 0 {name=M55 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1020 1270 0 0 {name=l232 lab=x1b}
C {devices/lab_pin.sym} 980 1300 0 0 {name=l233 lab=x1}
C {devices/lab_pin.sym} 1020 1330 0 0 {name=l234 lab=vss}
C {devices/lab_pin.sym} 1020 1300 0 0 {name=l235 lab=vss}
T {squares the slow rc edge} 960 1350 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 1300 0 0 {name=M56 W=2.0 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 1270 0 0 {name=l236 lab=vddl}
C {devices/lab_pin.sym} 1180 1300 0 0 {name=l237 lab=x1b}
C {devices/lab_pin.sym} 1220 1330 0 0 {name=l238 lab=x1s}
C {devices/lab_pin.sym} 1220 1300 0 0 {name=l239 lab=vddl}
T {squares the slow rc edge} 1160 1350 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1400 1300 0 0 {name=M57 W=0.5 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1420 1270 0 0 {name=l240 lab=x1s}
C {devices/lab_pin.sym} 1380 1300 0 0 {name=l241 lab=x1b}
C {devices/lab_pin.sym} 1420 1330 0 0 {name=l242 lab=vss}
C {devices/lab_pin.sym} 1420 1300 0 0 {name=l243 lab=vss}
T {squares the slow rc edge} 1360 1350 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1600 1300 0 0 {name=M58 W=1.0 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 1270 0 0 {name=l244 lab=vddl}
C {devices/lab_pin.sym} 1580 1300 0 0 {name=l245 lab=x2}
C {devices/lab_pin.sym} 1620 1330 0 0 {name=l246 lab=x2b}
C {devices/lab_pin.sym} 1620 1300 0 0 {name=l247 lab=vddl}
T {squares the slow rc edge} 1560 1350 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1800 1300 0 0 {name=M59 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1820 1270 0 0 {name=l248 lab=x2b}
C {devices/lab_pin.sym} 1780 1300 0 0 {name=l249 lab=x2}
C {devices/lab_pin.sym} 1820 1330 0 0 {name=l250 lab=vss}
C {devices/lab_pin.sym} 1820 1300 0 0 {name=l251 lab=vss}
T {squares the slow rc edge} 1760 1350 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2000 1300 0 0 {name=M60 W=2.0 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2020 1270 0 0 {name=l252 lab=vddl}
C {devices/lab_pin.sym} 1980 1300 0 0 {name=l253 lab=x2b}
C {devices/lab_pin.sym} 2020 1330 0 0 {name=l254 lab=x2s}
C {devices/lab_pin.sym} 2020 1300 0 0 {name=l255 lab=vddl}
T {squares the slow rc edge} 1960 1350 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2200 1300 0 0 {name=M61 W=0.5 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2220 1270 0 0 {name=l256 lab=x2s}
C {devices/lab_pin.sym} 2180 1300 0 0 {name=l257 lab=x2b}
C {devices/lab_pin.sym} 2220 1330 0 0 {name=l258 lab=vss}
C {devices/lab_pin.sym} 2220 1300 0 0 {name=l259 lab=vss}
T {squares the slow rc edge} 2160 1350 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2400 1300 0 0 {name=M62 W=2.0 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2420 1270 0 0 {name=l260 lab=vddl}
C {devices/lab_pin.sym} 2380 1300 0 0 {name=l261 lab=x1s}
C {devices/lab_pin.sym} 2420 1330 0 0 {name=l262 lab=rb}
C {devices/lab_pin.sym} 2420 1300 0 0 {name=l263 lab=vddl}
T {rearm gate} 2360 1350 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2600 1300 0 0 {name=M63 W=2.0 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2620 1270 0 0 {name=l264 lab=vddl}
C {devices/lab_pin.sym} 2580 1300 0 0 {name=l265 lab=x2s}
C {devices/lab_pin.sym} 2620 1330 0 0 {name=l266 lab=rb}
C {devices/lab_pin.sym} 2620 1300 0 0 {name=l267 lab=vddl}
T {rearm gate} 2560 1350 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2800 1300 0 0 {name=M64 W=1.0 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2820 1270 0 0 {name=l268 lab=rb}
C {devices/lab_pin.sym} 2780 1300 0 0 {name=l269 lab=x1s}
C {devices/lab_pin.sym} 2820 1330 0 0 {name=l270 lab=rb1}
C {devices/lab_pin.sym} 2820 1300 0 0 {name=l271 lab=vss}
T {rearm gate} 2760 1350 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 3000 1300 0 0 {name=M65 W=1.0 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 3020 1270 0 0 {name=l272 lab=rb1}
C {devices/lab_pin.sym} 2980 1300 0 0 {name=l273 lab=x2s}
C {devices/lab_pin.sym} 3020 1330 0 0 {name=l274 lab=vss}
C {devices/lab_pin.sym} 3020 1300 0 0 {name=l275 lab=vss}
T {rearm gate} 2960 1350 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3200 1300 0 0 {name=M66 W=10.0 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3220 1270 0 0 {name=l276 lab=vddl}
C {devices/lab_pin.sym} 3180 1300 0 0 {name=l277 lab=rb}
C {devices/lab_pin.sym} 3220 1330 0 0 {name=l278 lab=rearm}
C {devices/lab_pin.sym} 3220 1300 0 0 {name=l279 lab=vddl}
T {drives 100 ff of front end} 3160 1350 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 3400 1300 0 0 {name=M67 W=3.0 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 3420 1270 0 0 {name=l280 lab=rearm}
C {devices/lab_pin.sym} 3380 1300 0 0 {name=l281 lab=rb}
C {devices/lab_pin.sym} 3420 1330 0 0 {name=l282 lab=vss}
C {devices/lab_pin.sym} 3420 1300 0 0 {name=l283 lab=vss}
T {drives 100 ff of front end} 3360 1350 0 0 0.2 0.2 {}
