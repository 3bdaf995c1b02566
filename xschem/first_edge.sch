v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -400 -300 0 0 {name=p1 lab=fired[32:1]}
C {devices/ipin.sym} -400 -260 0 0 {name=p2 lab=hit_l}
C {devices/ipin.sym} -400 -220 0 0 {name=p3 lab=rearm}
C {devices/opin.sym} -400 -180 0 0 {name=p4 lab=res}
C {devices/opin.sym} -400 -140 0 0 {name=p5 lab=freeze}
C {devices/iopin.sym} -400 -100 0 0 {name=p6 lab=vddl}
C {devices/iopin.sym} -400 -60 0 0 {name=p7 lab=vss}
T {wired nor of all flags, the same path from every input} -40 -110 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=M1 W=0.84 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l1 lab=anyb}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 lab=fired[32]}
C {devices/lab_pin.sym} 20 30 0 0 {name=l3 lab=vss}
C {devices/lab_pin.sym} 20 0 0 0 {name=l4 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 240 0 0 0 {name=M2 W=0.84 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 260 -30 0 0 {name=l5 lab=anyb}
C {devices/lab_pin.sym} 220 0 0 0 {name=l6 lab=fired[31]}
C {devices/lab_pin.sym} 260 30 0 0 {name=l7 lab=vss}
C {devices/lab_pin.sym} 260 0 0 0 {name=l8 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 480 0 0 0 {name=M3 W=0.84 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 500 -30 0 0 {name=l9 lab=anyb}
C {devices/lab_pin.sym} 460 0 0 0 {name=l10 lab=fired[30]}
C {devices/lab_pin.sym} 500 30 0 0 {name=l11 lab=vss}
C {devices/lab_pin.sym} 500 0 0 0 {name=l12 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 720 0 0 0 {name=M4 W=0.84 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 740 -30 0 0 {name=l13 lab=anyb}
C {devices/lab_pin.sym} 700 0 0 0 {name=l14 lab=fired[29]}
C {devices/lab_pin.sym} 740 30 0 0 {name=l15 lab=vss}
C {devices/lab_pin.sym} 740 0 0 0 {name=l16 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 960 0 0 0 {name=M5 W=0.84 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 980 -30 0 0 {name=l17 lab=anyb}
C {devices/lab_pin.sym} 940 0 0 0 {name=l18 lab=fired[28]}
C {devices/lab_pin.sym} 980 30 0 0 {name=l19 lab=vss}
C {devices/lab_pin.sym} 980 0 0 0 {name=l20 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1200 0 0 0 {name=M6 W=0.84 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 -30 0 0 {name=l21 lab=anyb}
C {devices/lab_pin.sym} 1180 0 0 0 {name=l22 lab=fired[27]}
C {devices/lab_pin.sym} 1220 30 0 0 {name=l23 lab=vss}
C {devices/lab_pin.sym} 1220 0 0 0 {name=l24 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1440 0 0 0 {name=M7 W=0.84 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1460 -30 0 0 {name=l25 lab=anyb}
C {devices/lab_pin.sym} 1420 0 0 0 {name=l26 lab=fired[26]}
C {devices/lab_pin.sym} 1460 30 0 0 {name=l27 lab=vss}
C {devices/lab_pin.sym} 1460 0 0 0 {name=l28 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1680 0 0 0 {name=M8 W=0.84 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1700 -30 0 0 {name=l29 lab=anyb}
C {devices/lab_pin.sym} 1660 0 0 0 {name=l30 lab=fired[25]}
C {devices/lab_pin.sym} 1700 30 0 0 {name=l31 lab=vss}
C {devices/lab_pin.sym} 1700 0 0 0 {name=l32 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 0 300 0 0 {name=M9 W=0.84 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 270 0 0 {name=l33 lab=anyb}
C {devices/lab_pin.sym} -20 300 0 0 {name=l34 lab=fired[24]}
C {devices/lab_pin.sym} 20 330 0 0 {name=l35 lab=vss}
C {devices/lab_pin.sym} 20 300 0 0 {name=l36 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 240 300 0 0 {name=M10 W=0.84 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 260 270 0 0 {name=l37 lab=anyb}
C {devices/lab_pin.sym} 220 300 0 0 {name=l38 lab=fired[23]}
C {devices/lab_pin.sym} 260 330 0 0 {name=l39 lab=vss}
C {devices/lab_pin.sym} 260 300 0 0 {name=l40 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 480 300 0 0 {name=M11 W=0.84 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 500 270 0 0 {name=l41 lab=anyb}
C {devices/lab_pin.sym} 460 300 0 0 {name=l42 lab=fired[22]}
C {devices/lab_pin.sym} 500 330 0 0 {name=l43 lab=vss}
C {devices/lab_pin.sym} 500 300 0 0 {name=l44 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 720 300 0 0 {name=M12 W=0.84 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 740 270 0 0 {name=l45 lab=anyb}
C {devices/lab_pin.sym} 700 300 0 0 {name=l46 lab=fired[21]}
C {devices/lab_pin.sym} 740 330 0 0 {name=l47 lab=vss}
C {devices/lab_pin.sym} 740 300 0 0 {name=l48 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 960 300 0 0 {name=M13 W=0.84 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 980 270 0 0 {name=l49 lab=anyb}
C {devices/lab_pin.sym} 940 300 0 0 {name=l50 lab=fired[20]}
C {devices/lab_pin.sym} 980 330 0 0 {name=l51 lab=vss}
C {devices/lab_pin.sym} 980 300 0 0 {name=l52 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1200 300 0 0 {name=M14 W=0.84 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 270 0 0 {name=l53 lab=anyb}
C {devices/lab_pin.sym} 1180 300 0 0 {name=l54 lab=fired[19]}
C {devices/lab_pin.sym} 1220 330 0 0 {name=l55 lab=vss}
C {devices/lab_pin.sym} 1220 300 0 0 {name=l56 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1440 300 0 0 {name=M15 W=0.84 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1460 270 0 0 {name=l57 lab=anyb}
C {devices/lab_pin.sym} 1420 300 0 0 {name=l58 lab=fired[18]}
C {devices/lab_pin.sym} 1460 330 0 0 {name=l59 lab=vss}
C {devices/lab_pin.sym} 1460 300 0 0 {name=l60 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1680 300 0 0 {name=M16 W=0.84 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1700 270 0 0 {name=l61 lab=anyb}
C {devices/lab_pin.sym} 1660 300 0 0 {name=l62 lab=fired[17]}
C {devices/lab_pin.sym} 1700 330 0 0 {name=l63 lab=vss}
C {devices/lab_pin.sym} 1700 300 0 0 {name=l64 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 0 600 0 0 {name=M17 W=0.84 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 570 0 0 {name=l65 lab=anyb}
C {devices/lab_pin.sym} -20 600 0 0 {name=l66 lab=fired[16]}
C {devices/lab_pin.sym} 20 630 0 0 {name=l67 lab=vss}
C {devices/lab_pin.sym} 20 600 0 0 {name=l68 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 240 600 0 0 {name=M18 W=0.84 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 260 570 0 0 {name=l69 lab=anyb}
C {devices/lab_pin.sym} 220 600 0 0 {name=l70 lab=fired[15]}
C {devices/lab_pin.sym} 260 630 0 0 {name=l71 lab=vss}
C {devices/lab_pin.sym} 260 600 0 0 {name=l72 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 480 600 0 0 {name=M19 W=0.84 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 500 570 0 0 {name=l73 lab=anyb}
C {devices/lab_pin.sym} 460 600 0 0 {name=l74 lab=fired[14]}
C {devices/lab_pin.sym} 500 630 0 0 {name=l75 lab=vss}
C {devices/lab_pin.sym} 500 600 0 0 {name=l76 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 720 600 0 0 {name=M20 W=0.84 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 740 570 0 0 {name=l77 lab=anyb}
C {devices/lab_pin.sym} 700 600 0 0 {name=l78 lab=fired[13]}
C {devices/lab_pin.sym} 740 630 0 0 {name=l79 lab=vss}
C {devices/lab_pin.sym} 740 600 0 0 {name=l80 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 960 600 0 0 {name=M21 W=0.84 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 980 570 0 0 {name=l81 lab=anyb}
C {devices/lab_pin.sym} 940 600 0 0 {name=l82 lab=fired[12]}
C {devices/lab_pin.sym} 980 630 0 0 {name=l83 lab=vss}
C {devices/lab_pin.sym} 980 600 0 0 {name=l84 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1200 600 0 0 {name=M22 W=0.84 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 570 0 0 {name=l85 lab=anyb}
C {devices/lab_pin.sym} 1180 600 0 0 {name=l86 lab=fired[11]}
C {devices/lab_pin.sym} 1220 630 0 0 {name=l87 lab=vss}
C {devices/lab_pin.sym} 1220 600 0 0 {name=l88 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1440 600 0 0 {name=M23 W=0.84 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1460 570 0 0 {name=l89 lab=anyb}
C {devices/lab_pin.sym} 1420 600 0 0 {name=l90 lab=fired[10]}
C {devices/lab_pin.sym} 1460 630 0 0 {name=l91 lab=vss}
C {devices/lab_pin.sym} 1460 600 0 0 {name=l92 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1680 600 0 0 {name=M24 W=0.84 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1700 570 0 0 {name=l93 lab=anyb}
C {devices/lab_pin.sym} 1660 600 0 0 {name=l94 lab=fired[9]}
C {devices/lab_pin.sym} 1700 630 0 0 {name=l95 lab=vss}
C {devices/lab_pin.sym} 1700 600 0 0 {name=l96 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 0 900 0 0 {name=M25 W=0.84 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 870 0 0 {name=l97 lab=anyb}
C {devices/lab_pin.sym} -20 900 0 0 {name=l98 lab=fired[8]}
C {devices/lab_pin.sym} 20 930 0 0 {name=l99 lab=vss}
C {devices/lab_pin.sym} 20 900 0 0 {name=l100 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 240 900 0 0 {name=M26 W=0.84 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 260 870 0 0 {name=l101 lab=anyb}
C {devices/lab_pin.sym} 220 900 0 0 {name=l102 lab=fired[7]}
C {devices/lab_pin.sym} 260 930 0 0 {name=l103 lab=vss}
C {devices/lab_pin.sym} 260 900 0 0 {name=l104 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 480 900 0 0 {name=M27 W=0.84 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 500 870 0 0 {name=l105 lab=anyb}
C {devices/lab_pin.sym} 460 900 0 0 {name=l106 lab=fired[6]}
C {devices/lab_pin.sym} 500 930 0 0 {name=l107 lab=vss}
C {devices/lab_pin.sym} 500 900 0 0 {name=l108 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 720 900 0 0 {name=M28 W=0.84 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 740 870 0 0 {name=l109 lab=anyb}
C {devices/lab_pin.sym} 700 900 0 0 {name=l110 lab=fired[5]}
C {devices/lab_pin.sym} 740 930 0 0 {name=l111 lab=vss}
C {devices/lab_pin.sym} 740 900 0 0 {name=l112 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 960 900 0 0 {name=M29 W=0.84 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 980 870 0 0 {name=l113 lab=anyb}
C {devices/lab_pin.sym} 940 900 0 0 {name=l114 lab=fired[4]}
C {devices/lab_pin.sym} 980 930 0 0 {name=l115 lab=vss}
C {devices/lab_pin.sym} 980 900 0 0 {name=l116 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1200 900 0 0 {name=M30 W=0.84 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 870 0 0 {name=l117 lab=anyb}
C {devices/lab_pin.sym} 1180 900 0 0 {name=l118 lab=fired[3]}
C {devices/lab_pin.sym} 1220 930 0 0 {name=l119 lab=vss}
C {devices/lab_pin.sym} 1220 900 0 0 {name=l120 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1440 900 0 0 {name=M31 W=0.84 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1460 870 0 0 {name=l121 lab=anyb}
C {devices/lab_pin.sym} 1420 900 0 0 {name=l122 lab=fired[2]}
C {devices/lab_pin.sym} 1460 930 0 0 {name=l123 lab=vss}
C {devices/lab_pin.sym} 1460 900 0 0 {name=l124 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1680 900 0 0 {name=M32 W=0.84 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1700 870 0 0 {name=l125 lab=anyb}
C {devices/lab_pin.sym} 1660 900 0 0 {name=l126 lab=fired[1]}
C {devices/lab_pin.sym} 1700 930 0 0 {name=l127 lab=vss}
C {devices/lab_pin.sym} 1700 900 0 0 {name=l128 lab=vss}
T {precharge at rearm and a weak keeper} -40 1090 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1200 0 0 {name=M33 W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 1230 0 0 {name=l129 lab=rearmb}
C {devices/lab_pin.sym} -20 1200 0 0 {name=l130 lab=rearm}
C {devices/lab_pin.sym} 20 1170 0 0 {name=l131 lab=vddl}
C {devices/lab_pin.sym} 20 1200 0 0 {name=l132 lab=vddl}
C {sky130_fd_pr/nfet_01v8.sym} 240 1200 0 0 {name=M34 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 260 1170 0 0 {name=l133 lab=rearmb}
C {devices/lab_pin.sym} 220 1200 0 0 {name=l134 lab=rearm}
C {devices/lab_pin.sym} 260 1230 0 0 {name=l135 lab=vss}
C {devices/lab_pin.sym} 260 1200 0 0 {name=l136 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 480 1200 0 0 {name=M35 W=1.0 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 500 1230 0 0 {name=l137 lab=anyb}
C {devices/lab_pin.sym} 460 1200 0 0 {name=l138 lab=rearmb}
C {devices/lab_pin.sym} 500 1170 0 0 {name=l139 lab=vddl}
C {devices/lab_pin.sym} 500 1200 0 0 {name=l140 lab=vddl}
C {sky130_fd_pr/pfet_01v8.sym} 720 1200 0 0 {name=M36 W=0.42 L=0.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 740 1230 0 0 {name=l141 lab=anyb}
C {devices/lab_pin.sym} 700 1200 0 0 {name=l142 lab=freeze}
C {devices/lab_pin.sym} 740 1170 0 0 {name=l143 lab=vddl}
C {devices/lab_pin.sym} 740 1200 0 0 {name=l144 lab=vddl}
T {freeze driver, 32 tap_sense clocks and the wire, low-vt for speed at 1.2 V} 920 1090 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 960 1200 0 0 {name=M37 W=4.0 L=0.35 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 980 1230 0 0 {name=l145 lab=freeze}
C {devices/lab_pin.sym} 940 1200 0 0 {name=l146 lab=anyb}
C {devices/lab_pin.sym} 980 1170 0 0 {name=l147 lab=vddl}
C {devices/lab_pin.sym} 980 1200 0 0 {name=l148 lab=vddl}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1200 1200 0 0 {name=M38 W=2.0 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1220 1170 0 0 {name=l149 lab=freeze}
C {devices/lab_pin.sym} 1180 1200 0 0 {name=l150 lab=anyb}
C {devices/lab_pin.sym} 1220 1230 0 0 {name=l151 lab=vss}
C {devices/lab_pin.sym} 1220 1200 0 0 {name=l152 lab=vss}
T {start delay, sets r0 against the flag path} 1400 1090 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1440 1200 0 0 {name=M39 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1460 1230 0 0 {name=l153 lab=h1}
C {devices/lab_pin.sym} 1420 1200 0 0 {name=l154 lab=hit_l}
C {devices/lab_pin.sym} 1460 1170 0 0 {name=l155 lab=vddl}
C {devices/lab_pin.sym} 1460 1200 0 0 {name=l156 lab=vddl}
C {sky130_fd_pr/nfet_01v8.sym} 1680 1200 0 0 {name=M40 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1700 1170 0 0 {name=l157 lab=h1}
C {devices/lab_pin.sym} 1660 1200 0 0 {name=l158 lab=hit_l}
C {devices/lab_pin.sym} 1700 1230 0 0 {name=l159 lab=vss}
C {devices/lab_pin.sym} 1700 1200 0 0 {name=l160 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 0 1500 0 0 {name=M41 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 1530 0 0 {name=l161 lab=h2}
C {devices/lab_pin.sym} -20 1500 0 0 {name=l162 lab=h1}
C {devices/lab_pin.sym} 20 1470 0 0 {name=l163 lab=vddl}
C {devices/lab_pin.sym} 20 1500 0 0 {name=l164 lab=vddl}
C {sky130_fd_pr/nfet_01v8.sym} 240 1500 0 0 {name=M42 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 260 1470 0 0 {name=l165 lab=h2}
C {devices/lab_pin.sym} 220 1500 0 0 {name=l166 lab=h1}
C {devices/lab_pin.sym} 260 1530 0 0 {name=l167 lab=vss}
C {devices/lab_pin.sym} 260 1500 0 0 {name=l168 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 480 1500 0 0 {name=M43 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 500 1530 0 0 {name=l169 lab=h3}
C {devices/lab_pin.sym} 460 1500 0 0 {name=l170 lab=h2}
C {devices/lab_pin.sym} 500 1470 0 0 {name=l171 lab=vddl}
C {devices/lab_pin.sym} 500 1500 0 0 {name=l172 lab=vddl}
C {sky130_fd_pr/nfet_01v8.sym} 720 1500 0 0 {name=M44 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 740 1470 0 0 {name=l173 lab=h3}
C {devices/lab_pin.sym} 700 1500 0 0 {name=l174 lab=h2}
C {devices/lab_pin.sym} 740 1530 0 0 {name=l175 lab=vss}
C {devices/lab_pin.sym} 740 1500 0 0 {name=l176 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 960 1500 0 0 {name=M45 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 980 1530 0 0 {name=l177 lab=hd}
C {devices/lab_pin.sym} 940 1500 0 0 {name=l178 lab=h3}
C {devices/lab_pin.sym} 980 1470 0 0 {name=l179 lab=vddl}
C {devices/lab_pin.sym} 980 1500 0 0 {name=l180 lab=vddl}
C {sky130_fd_pr/nfet_01v8.sym} 1200 1500 0 0 {name=M46 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 1470 0 0 {name=l181 lab=hd}
C {devices/lab_pin.sym} 1180 1500 0 0 {name=l182 lab=h3}
C {devices/lab_pin.sym} 1220 1530 0 0 {name=l183 lab=vss}
C {devices/lab_pin.sym} 1220 1500 0 0 {name=l184 lab=vss}
T {residue gate, high from the delayed hit to the first flag, low-vt so short pulses keep full swing} 1400 1390 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1440 1500 0 0 {name=M47 W=2.0 L=0.35 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1460 1530 0 0 {name=l185 lab=resb}
C {devices/lab_pin.sym} 1420 1500 0 0 {name=l186 lab=hd}
C {devices/lab_pin.sym} 1460 1470 0 0 {name=l187 lab=vddl}
C {devices/lab_pin.sym} 1460 1500 0 0 {name=l188 lab=vddl}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1680 1500 0 0 {name=M48 W=2.0 L=0.35 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1700 1530 0 0 {name=l189 lab=resb}
C {devices/lab_pin.sym} 1660 1500 0 0 {name=l190 lab=anyb}
C {devices/lab_pin.sym} 1700 1470 0 0 {name=l191 lab=vddl}
C {devices/lab_pin.sym} 1700 1500 0 0 {name=l192 lab=vddl}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 1800 0 0 {name=M49 W=2.0 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 1770 0 0 {name=l193 lab=resb}
C {devices/lab_pin.sym} -20 1800 0 0 {name=l194 lab=hd}
C {devices/lab_pin.sym} 20 1830 0 0 {name=l195 lab=r1}
C {devices/lab_pin.sym} 20 1800 0 0 {name=l196 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 240 1800 0 0 {name=M50 W=2.0 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 260 1770 0 0 {name=l197 lab=r1}
C {devices/lab_pin.sym} 220 1800 0 0 {name=l198 lab=anyb}
C {devices/lab_pin.sym} 260 1830 0 0 {name=l199 lab=vss}
C {devices/lab_pin.sym} 260 1800 0 0 {name=l200 lab=vss}
T {residue driver for the ta_core input} 440 1690 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 480 1800 0 0 {name=M51 W=6.0 L=0.35 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 500 1830 0 0 {name=l201 lab=res}
C {devices/lab_pin.sym} 460 1800 0 0 {name=l202 lab=resb}
C {devices/lab_pin.sym} 500 1770 0 0 {name=l203 lab=vddl}
C {devices/lab_pin.sym} 500 1800 0 0 {name=l204 lab=vddl}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 720 1800 0 0 {name=M52 W=3.0 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 740 1770 0 0 {name=l205 lab=res}
C {devices/lab_pin.sym} 700 1800 0 0 {name=l206 lab=resb}
C {devices/lab_pin.sym} 740 1830 0 0 {name=l207 lab=vss}
C {devices/lab_pin.sym} 740 1800 0 0 {name=l208 lab=vss}
