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
T {input buffers, fb first stage switches low so the slow line edge reaches dn as soon as ref reaches up} -40 -480 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -300 0 0 {name=M33 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -330 0 0 {name=l1 lab=vddl}
C {devices/lab_pin.sym} -20 -300 0 0 {name=l2 lab=ref}
C {devices/lab_pin.sym} 20 -270 0 0 {name=l3 lab=refb}
C {devices/lab_pin.sym} 20 -300 0 0 {name=l4 lab=vddl}
C {sky130_fd_pr/nfet_01v8.sym} 200 -300 0 0 {name=M34 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 -330 0 0 {name=l5 lab=refb}
C {devices/lab_pin.sym} 180 -300 0 0 {name=l6 lab=ref}
C {devices/lab_pin.sym} 220 -270 0 0 {name=l7 lab=vss}
C {devices/lab_pin.sym} 220 -300 0 0 {name=l8 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 400 -300 0 0 {name=M35 W=1.68 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 -330 0 0 {name=l9 lab=vddl}
C {devices/lab_pin.sym} 380 -300 0 0 {name=l10 lab=refb}
C {devices/lab_pin.sym} 420 -270 0 0 {name=l11 lab=refi}
C {devices/lab_pin.sym} 420 -300 0 0 {name=l12 lab=vddl}
C {sky130_fd_pr/nfet_01v8.sym} 600 -300 0 0 {name=M36 W=0.84 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 -330 0 0 {name=l13 lab=refi}
C {devices/lab_pin.sym} 580 -300 0 0 {name=l14 lab=refb}
C {devices/lab_pin.sym} 620 -270 0 0 {name=l15 lab=vss}
C {devices/lab_pin.sym} 620 -300 0 0 {name=l16 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 800 -300 0 0 {name=M37 W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 -330 0 0 {name=l17 lab=vddl}
C {devices/lab_pin.sym} 780 -300 0 0 {name=l18 lab=fb}
C {devices/lab_pin.sym} 820 -270 0 0 {name=l19 lab=fbb}
C {devices/lab_pin.sym} 820 -300 0 0 {name=l20 lab=vddl}
C {sky130_fd_pr/nfet_01v8.sym} 1000 -300 0 0 {name=M38 W=0.84 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1020 -330 0 0 {name=l21 lab=fbb}
C {devices/lab_pin.sym} 980 -300 0 0 {name=l22 lab=fb}
C {devices/lab_pin.sym} 1020 -270 0 0 {name=l23 lab=vss}
C {devices/lab_pin.sym} 1020 -300 0 0 {name=l24 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1200 -300 0 0 {name=M39 W=1.68 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 -330 0 0 {name=l25 lab=vddl}
C {devices/lab_pin.sym} 1180 -300 0 0 {name=l26 lab=fbb}
C {devices/lab_pin.sym} 1220 -270 0 0 {name=l27 lab=fbi}
C {devices/lab_pin.sym} 1220 -300 0 0 {name=l28 lab=vddl}
C {sky130_fd_pr/nfet_01v8.sym} 1400 -300 0 0 {name=M40 W=0.84 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1420 -330 0 0 {name=l29 lab=fbi}
C {devices/lab_pin.sym} 1380 -300 0 0 {name=l30 lab=fbb}
C {devices/lab_pin.sym} 1420 -270 0 0 {name=l31 lab=vss}
C {devices/lab_pin.sym} 1420 -300 0 0 {name=l32 lab=vss}
T {hold from 1.8 v rst_n} 1760 -480 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 1800 -300 0 0 {name=M1 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1820 -330 0 0 {name=l33 lab=vddl}
C {devices/lab_pin.sym} 1780 -300 0 0 {name=l34 lab=rst_n}
C {devices/lab_pin.sym} 1820 -270 0 0 {name=l35 lab=hold}
C {devices/lab_pin.sym} 1820 -300 0 0 {name=l36 lab=vddl}
C {sky130_fd_pr/nfet_01v8.sym} 2000 -300 0 0 {name=M2 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2020 -330 0 0 {name=l37 lab=hold}
C {devices/lab_pin.sym} 1980 -300 0 0 {name=l38 lab=rst_n}
C {devices/lab_pin.sym} 2020 -270 0 0 {name=l39 lab=vss}
C {devices/lab_pin.sym} 2020 -300 0 0 {name=l40 lab=vss}
T {arming cell, the first ref edge after hold only arms} 2360 -480 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 2400 -300 0 0 {name=M3 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2420 -330 0 0 {name=l41 lab=vddl}
C {devices/lab_pin.sym} 2380 -300 0 0 {name=l42 lab=hold}
C {devices/lab_pin.sym} 2420 -270 0 0 {name=l43 lab=xa1}
C {devices/lab_pin.sym} 2420 -300 0 0 {name=l44 lab=vddl}
C {sky130_fd_pr/pfet_01v8.sym} 2600 -300 0 0 {name=M4 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2620 -330 0 0 {name=l45 lab=xa1}
C {devices/lab_pin.sym} 2580 -300 0 0 {name=l46 lab=refi}
C {devices/lab_pin.sym} 2620 -270 0 0 {name=l47 lab=xa}
C {devices/lab_pin.sym} 2620 -300 0 0 {name=l48 lab=vddl}
C {sky130_fd_pr/nfet_01v8.sym} 2800 -300 0 0 {name=M5 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2820 -330 0 0 {name=l49 lab=xa}
C {devices/lab_pin.sym} 2780 -300 0 0 {name=l50 lab=hold}
C {devices/lab_pin.sym} 2820 -270 0 0 {name=l51 lab=vss}
C {devices/lab_pin.sym} 2820 -300 0 0 {name=l52 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 3000 -300 0 0 {name=M6 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3020 -330 0 0 {name=l53 lab=vddl}
C {devices/lab_pin.sym} 2980 -300 0 0 {name=l54 lab=xa}
C {devices/lab_pin.sym} 3020 -270 0 0 {name=l55 lab=ya}
C {devices/lab_pin.sym} 3020 -300 0 0 {name=l56 lab=vddl}
C {sky130_fd_pr/nfet_01v8.sym} 3200 -300 0 0 {name=M7 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3220 -330 0 0 {name=l57 lab=ya}
C {devices/lab_pin.sym} 3180 -300 0 0 {name=l58 lab=refi}
C {devices/lab_pin.sym} 3220 -270 0 0 {name=l59 lab=ya1}
C {devices/lab_pin.sym} 3220 -300 0 0 {name=l60 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 3400 -300 0 0 {name=M8 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3420 -330 0 0 {name=l61 lab=ya1}
C {devices/lab_pin.sym} 3380 -300 0 0 {name=l62 lab=xa}
C {devices/lab_pin.sym} 3420 -270 0 0 {name=l63 lab=vss}
C {devices/lab_pin.sym} 3420 -300 0 0 {name=l64 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 3600 -300 0 0 {name=M9 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3620 -330 0 0 {name=l65 lab=vddl}
C {devices/lab_pin.sym} 3580 -300 0 0 {name=l66 lab=ya}
C {devices/lab_pin.sym} 3620 -270 0 0 {name=l67 lab=armed}
C {devices/lab_pin.sym} 3620 -300 0 0 {name=l68 lab=vddl}
C {sky130_fd_pr/nfet_01v8.sym} 3800 -300 0 0 {name=M10 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3820 -330 0 0 {name=l69 lab=armed}
C {devices/lab_pin.sym} 3780 -300 0 0 {name=l70 lab=ya}
C {devices/lab_pin.sym} 3820 -270 0 0 {name=l71 lab=vss}
C {devices/lab_pin.sym} 3820 -300 0 0 {name=l72 lab=vss}
T {up edge cell, x and y nodes are dynamic} 4160 -480 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 4200 -300 0 0 {name=M11 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 4220 -330 0 0 {name=l73 lab=vddl}
C {devices/lab_pin.sym} 4180 -300 0 0 {name=l74 lab=rst}
C {devices/lab_pin.sym} 4220 -270 0 0 {name=l75 lab=xu1}
C {devices/lab_pin.sym} 4220 -300 0 0 {name=l76 lab=vddl}
C {sky130_fd_pr/pfet_01v8.sym} 4400 -300 0 0 {name=M12 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 4420 -330 0 0 {name=l77 lab=xu1}
C {devices/lab_pin.sym} 4380 -300 0 0 {name=l78 lab=refi}
C {devices/lab_pin.sym} 4420 -270 0 0 {name=l79 lab=xu}
C {devices/lab_pin.sym} 4420 -300 0 0 {name=l80 lab=vddl}
C {sky130_fd_pr/nfet_01v8.sym} 4600 -300 0 0 {name=M13 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 4620 -330 0 0 {name=l81 lab=xu}
C {devices/lab_pin.sym} 4580 -300 0 0 {name=l82 lab=rst}
C {devices/lab_pin.sym} 4620 -270 0 0 {name=l83 lab=vss}
C {devices/lab_pin.sym} 4620 -300 0 0 {name=l84 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 4800 -300 0 0 {name=M14 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 4820 -330 0 0 {name=l85 lab=vddl}
C {devices/lab_pin.sym} 4780 -300 0 0 {name=l86 lab=xu}
C {devices/lab_pin.sym} 4820 -270 0 0 {name=l87 lab=yu}
C {devices/lab_pin.sym} 4820 -300 0 0 {name=l88 lab=vddl}
C {sky130_fd_pr/nfet_01v8.sym} 5000 -300 0 0 {name=M15 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 5020 -330 0 0 {name=l89 lab=yu}
C {devices/lab_pin.sym} 4980 -300 0 0 {name=l90 lab=refi}
C {devices/lab_pin.sym} 5020 -270 0 0 {name=l91 lab=yu1}
C {devices/lab_pin.sym} 5020 -300 0 0 {name=l92 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 5200 -300 0 0 {name=M16 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 5220 -330 0 0 {name=l93 lab=yu1}
C {devices/lab_pin.sym} 5180 -300 0 0 {name=l94 lab=xu}
C {devices/lab_pin.sym} 5220 -270 0 0 {name=l95 lab=vss}
C {devices/lab_pin.sym} 5220 -300 0 0 {name=l96 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 5400 -300 0 0 {name=M17 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 5420 -330 0 0 {name=l97 lab=vddl}
C {devices/lab_pin.sym} 5380 -300 0 0 {name=l98 lab=yu}
C {devices/lab_pin.sym} 5420 -270 0 0 {name=l99 lab=up}
C {devices/lab_pin.sym} 5420 -300 0 0 {name=l100 lab=vddl}
C {sky130_fd_pr/nfet_01v8.sym} 5600 -300 0 0 {name=M18 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 5620 -330 0 0 {name=l101 lab=up}
C {devices/lab_pin.sym} 5580 -300 0 0 {name=l102 lab=yu}
C {devices/lab_pin.sym} 5620 -270 0 0 {name=l103 lab=vss}
C {devices/lab_pin.sym} 5620 -300 0 0 {name=l104 lab=vss}
T {dn cell, same as up} 5960 -480 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 6000 -300 0 0 {name=M19 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 6020 -330 0 0 {name=l105 lab=vddl}
C {devices/lab_pin.sym} 5980 -300 0 0 {name=l106 lab=rst}
C {devices/lab_pin.sym} 6020 -270 0 0 {name=l107 lab=xd1}
C {devices/lab_pin.sym} 6020 -300 0 0 {name=l108 lab=vddl}
C {sky130_fd_pr/pfet_01v8.sym} 6200 -300 0 0 {name=M20 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 6220 -330 0 0 {name=l109 lab=xd1}
C {devices/lab_pin.sym} 6180 -300 0 0 {name=l110 lab=fbi}
C {devices/lab_pin.sym} 6220 -270 0 0 {name=l111 lab=xd}
C {devices/lab_pin.sym} 6220 -300 0 0 {name=l112 lab=vddl}
C {sky130_fd_pr/nfet_01v8.sym} 6400 -300 0 0 {name=M21 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 6420 -330 0 0 {name=l113 lab=xd}
C {devices/lab_pin.sym} 6380 -300 0 0 {name=l114 lab=rst}
C {devices/lab_pin.sym} 6420 -270 0 0 {name=l115 lab=vss}
C {devices/lab_pin.sym} 6420 -300 0 0 {name=l116 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 6600 -300 0 0 {name=M22 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 6620 -330 0 0 {name=l117 lab=vddl}
C {devices/lab_pin.sym} 6580 -300 0 0 {name=l118 lab=xd}
C {devices/lab_pin.sym} 6620 -270 0 0 {name=l119 lab=yd}
C {devices/lab_pin.sym} 6620 -300 0 0 {name=l120 lab=vddl}
C {sky130_fd_pr/nfet_01v8.sym} 6800 -300 0 0 {name=M23 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 6820 -330 0 0 {name=l121 lab=yd}
C {devices/lab_pin.sym} 6780 -300 0 0 {name=l122 lab=fbi}
C {devices/lab_pin.sym} 6820 -270 0 0 {name=l123 lab=yd1}
C {devices/lab_pin.sym} 6820 -300 0 0 {name=l124 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 7000 -300 0 0 {name=M24 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 7020 -330 0 0 {name=l125 lab=yd1}
C {devices/lab_pin.sym} 6980 -300 0 0 {name=l126 lab=xd}
C {devices/lab_pin.sym} 7020 -270 0 0 {name=l127 lab=vss}
C {devices/lab_pin.sym} 7020 -300 0 0 {name=l128 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 7200 -300 0 0 {name=M25 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 7220 -330 0 0 {name=l129 lab=vddl}
C {devices/lab_pin.sym} 7180 -300 0 0 {name=l130 lab=yd}
C {devices/lab_pin.sym} 7220 -270 0 0 {name=l131 lab=dn}
C {devices/lab_pin.sym} 7220 -300 0 0 {name=l132 lab=vddl}
C {sky130_fd_pr/nfet_01v8.sym} 7400 -300 0 0 {name=M26 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 7420 -330 0 0 {name=l133 lab=dn}
C {devices/lab_pin.sym} 7380 -300 0 0 {name=l134 lab=yd}
C {devices/lab_pin.sym} 7420 -270 0 0 {name=l135 lab=vss}
C {devices/lab_pin.sym} 7420 -300 0 0 {name=l136 lab=vss}
T {rst = not((yu or yd) and armed)} 7760 -480 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 7800 -300 0 0 {name=M27 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 7820 -330 0 0 {name=l137 lab=vddl}
C {devices/lab_pin.sym} 7780 -300 0 0 {name=l138 lab=yu}
C {devices/lab_pin.sym} 7820 -270 0 0 {name=l139 lab=rst1}
C {devices/lab_pin.sym} 7820 -300 0 0 {name=l140 lab=vddl}
C {sky130_fd_pr/pfet_01v8.sym} 8000 -300 0 0 {name=M28 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 8020 -330 0 0 {name=l141 lab=rst1}
C {devices/lab_pin.sym} 7980 -300 0 0 {name=l142 lab=yd}
C {devices/lab_pin.sym} 8020 -270 0 0 {name=l143 lab=rst}
C {devices/lab_pin.sym} 8020 -300 0 0 {name=l144 lab=vddl}
C {sky130_fd_pr/pfet_01v8.sym} 8200 -300 0 0 {name=M29 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 8220 -330 0 0 {name=l145 lab=vddl}
C {devices/lab_pin.sym} 8180 -300 0 0 {name=l146 lab=armed}
C {devices/lab_pin.sym} 8220 -270 0 0 {name=l147 lab=rst}
C {devices/lab_pin.sym} 8220 -300 0 0 {name=l148 lab=vddl}
C {sky130_fd_pr/nfet_01v8.sym} 8400 -300 0 0 {name=M30 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 8420 -330 0 0 {name=l149 lab=rst}
C {devices/lab_pin.sym} 8380 -300 0 0 {name=l150 lab=yu}
C {devices/lab_pin.sym} 8420 -270 0 0 {name=l151 lab=rst2}
C {devices/lab_pin.sym} 8420 -300 0 0 {name=l152 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 8600 -300 0 0 {name=M31 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 8620 -330 0 0 {name=l153 lab=rst}
C {devices/lab_pin.sym} 8580 -300 0 0 {name=l154 lab=yd}
C {devices/lab_pin.sym} 8620 -270 0 0 {name=l155 lab=rst2}
C {devices/lab_pin.sym} 8620 -300 0 0 {name=l156 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 8800 -300 0 0 {name=M32 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 8820 -330 0 0 {name=l157 lab=rst2}
C {devices/lab_pin.sym} 8780 -300 0 0 {name=l158 lab=armed}
C {devices/lab_pin.sym} 8820 -270 0 0 {name=l159 lab=vss}
C {devices/lab_pin.sym} 8820 -300 0 0 {name=l160 lab=vss}
