v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -400 -300 0 0 {name=p1 lab=tap}
C {devices/ipin.sym} -400 -260 0 0 {name=p2 lab=hit_l}
C {devices/ipin.sym} -400 -220 0 0 {name=p3 lab=freeze}
C {devices/ipin.sym} -400 -180 0 0 {name=p4 lab=rearm}
C {devices/ipin.sym} -400 -140 0 0 {name=p5 lab=pol}
C {devices/opin.sym} -400 -100 0 0 {name=p6 lab=fired}
C {devices/iopin.sym} -400 -60 0 0 {name=p7 lab=vddl}
C {devices/iopin.sym} -400 -20 0 0 {name=p8 lab=vss}
T {only tap load, equal for both polarities} -40 -110 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=M1 W=1.3 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 30 0 0 {name=l1 lab=tapb}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 lab=tap}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l3 lab=vddl}
C {devices/lab_pin.sym} 20 0 0 0 {name=l4 lab=vddl}
C {sky130_fd_pr/nfet_01v8.sym} 240 0 0 0 {name=M2 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 260 -30 0 0 {name=l5 lab=tapb}
C {devices/lab_pin.sym} 220 0 0 0 {name=l6 lab=tap}
C {devices/lab_pin.sym} 260 30 0 0 {name=l7 lab=vss}
C {devices/lab_pin.sym} 260 0 0 0 {name=l8 lab=vss}
T {static complement of pol} 440 -110 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 480 0 0 0 {name=M3 W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 500 30 0 0 {name=l9 lab=polb}
C {devices/lab_pin.sym} 460 0 0 0 {name=l10 lab=pol}
C {devices/lab_pin.sym} 500 -30 0 0 {name=l11 lab=vddl}
C {devices/lab_pin.sym} 500 0 0 0 {name=l12 lab=vddl}
C {sky130_fd_pr/nfet_01v8.sym} 720 0 0 0 {name=M4 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 740 -30 0 0 {name=l13 lab=polb}
C {devices/lab_pin.sym} 700 0 0 0 {name=l14 lab=pol}
C {devices/lab_pin.sym} 740 30 0 0 {name=l15 lab=vss}
C {devices/lab_pin.sym} 740 0 0 0 {name=l16 lab=vss}
T {even taps: pass gate, sized to one inverter delay} 920 -110 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 960 0 0 0 {name=M5 W=0.66 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 980 -30 0 0 {name=l17 lab=xb}
C {devices/lab_pin.sym} 940 0 0 0 {name=l18 lab=polb}
C {devices/lab_pin.sym} 980 30 0 0 {name=l19 lab=tapb}
C {devices/lab_pin.sym} 980 0 0 0 {name=l20 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1200 0 0 0 {name=M6 W=0.66 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 30 0 0 {name=l21 lab=xb}
C {devices/lab_pin.sym} 1180 0 0 0 {name=l22 lab=pol}
C {devices/lab_pin.sym} 1220 -30 0 0 {name=l23 lab=tapb}
C {devices/lab_pin.sym} 1220 0 0 0 {name=l24 lab=vddl}
T {odd taps: inverter railed by pol and polb} -40 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 300 0 0 {name=M7 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 330 0 0 {name=l25 lab=xb}
C {devices/lab_pin.sym} -20 300 0 0 {name=l26 lab=tapb}
C {devices/lab_pin.sym} 20 270 0 0 {name=l27 lab=pol}
C {devices/lab_pin.sym} 20 300 0 0 {name=l28 lab=vddl}
C {sky130_fd_pr/nfet_01v8.sym} 240 300 0 0 {name=M8 W=1.26 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 260 270 0 0 {name=l29 lab=xb}
C {devices/lab_pin.sym} 220 300 0 0 {name=l30 lab=tapb}
C {devices/lab_pin.sym} 260 330 0 0 {name=l31 lab=polb}
C {devices/lab_pin.sym} 260 300 0 0 {name=l32 lab=vss}
T {clock rises with the rising wave until freeze} 440 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 480 300 0 0 {name=M9 W=1.68 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 500 330 0 0 {name=l33 lab=cm}
C {devices/lab_pin.sym} 460 300 0 0 {name=l34 lab=freeze}
C {devices/lab_pin.sym} 500 270 0 0 {name=l35 lab=vddl}
C {devices/lab_pin.sym} 500 300 0 0 {name=l36 lab=vddl}
C {sky130_fd_pr/pfet_01v8.sym} 720 300 0 0 {name=M10 W=1.68 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 740 330 0 0 {name=l37 lab=clk}
C {devices/lab_pin.sym} 700 300 0 0 {name=l38 lab=xb}
C {devices/lab_pin.sym} 740 270 0 0 {name=l39 lab=cm}
C {devices/lab_pin.sym} 740 300 0 0 {name=l40 lab=vddl}
C {sky130_fd_pr/nfet_01v8.sym} 960 300 0 0 {name=M11 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 980 270 0 0 {name=l41 lab=clk}
C {devices/lab_pin.sym} 940 300 0 0 {name=l42 lab=xb}
C {devices/lab_pin.sym} 980 330 0 0 {name=l43 lab=vss}
C {devices/lab_pin.sym} 980 300 0 0 {name=l44 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1200 300 0 0 {name=M12 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 270 0 0 {name=l45 lab=clk}
C {devices/lab_pin.sym} 1180 300 0 0 {name=l46 lab=freeze}
C {devices/lab_pin.sym} 1220 330 0 0 {name=l47 lab=vss}
C {devices/lab_pin.sym} 1220 300 0 0 {name=l48 lab=vss}
T {tspc input stage, hit_l is the data} -40 490 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 600 0 0 {name=M13 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 630 0 0 {name=l49 lab=a1}
C {devices/lab_pin.sym} -20 600 0 0 {name=l50 lab=hit_l}
C {devices/lab_pin.sym} 20 570 0 0 {name=l51 lab=vddl}
C {devices/lab_pin.sym} 20 600 0 0 {name=l52 lab=vddl}
C {sky130_fd_pr/pfet_01v8.sym} 240 600 0 0 {name=M14 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 260 630 0 0 {name=l53 lab=a}
C {devices/lab_pin.sym} 220 600 0 0 {name=l54 lab=clk}
C {devices/lab_pin.sym} 260 570 0 0 {name=l55 lab=a1}
C {devices/lab_pin.sym} 260 600 0 0 {name=l56 lab=vddl}
C {sky130_fd_pr/nfet_01v8.sym} 480 600 0 0 {name=M15 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 500 570 0 0 {name=l57 lab=a}
C {devices/lab_pin.sym} 460 600 0 0 {name=l58 lab=hit_l}
C {devices/lab_pin.sym} 500 630 0 0 {name=l59 lab=vss}
C {devices/lab_pin.sym} 500 600 0 0 {name=l60 lab=vss}
T {tspc precharged stage} 680 490 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 720 600 0 0 {name=M16 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 740 630 0 0 {name=l61 lab=b}
C {devices/lab_pin.sym} 700 600 0 0 {name=l62 lab=clk}
C {devices/lab_pin.sym} 740 570 0 0 {name=l63 lab=vddl}
C {devices/lab_pin.sym} 740 600 0 0 {name=l64 lab=vddl}
C {sky130_fd_pr/nfet_01v8.sym} 960 600 0 0 {name=M17 W=0.84 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 980 570 0 0 {name=l65 lab=b}
C {devices/lab_pin.sym} 940 600 0 0 {name=l66 lab=a}
C {devices/lab_pin.sym} 980 630 0 0 {name=l67 lab=b1}
C {devices/lab_pin.sym} 980 600 0 0 {name=l68 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1200 600 0 0 {name=M18 W=0.84 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 570 0 0 {name=l69 lab=b1}
C {devices/lab_pin.sym} 1180 600 0 0 {name=l70 lab=clk}
C {devices/lab_pin.sym} 1220 630 0 0 {name=l71 lab=vss}
C {devices/lab_pin.sym} 1220 600 0 0 {name=l72 lab=vss}
T {tspc output stage, holds while clk is low} -40 790 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 900 0 0 {name=M19 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 930 0 0 {name=l73 lab=qb}
C {devices/lab_pin.sym} -20 900 0 0 {name=l74 lab=b}
C {devices/lab_pin.sym} 20 870 0 0 {name=l75 lab=vddl}
C {devices/lab_pin.sym} 20 900 0 0 {name=l76 lab=vddl}
C {sky130_fd_pr/nfet_01v8.sym} 240 900 0 0 {name=M20 W=0.84 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 260 870 0 0 {name=l77 lab=qb}
C {devices/lab_pin.sym} 220 900 0 0 {name=l78 lab=clk}
C {devices/lab_pin.sym} 260 930 0 0 {name=l79 lab=q1}
C {devices/lab_pin.sym} 260 900 0 0 {name=l80 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 480 900 0 0 {name=M21 W=0.84 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 500 870 0 0 {name=l81 lab=q1}
C {devices/lab_pin.sym} 460 900 0 0 {name=l82 lab=b}
C {devices/lab_pin.sym} 500 930 0 0 {name=l83 lab=vss}
C {devices/lab_pin.sym} 500 900 0 0 {name=l84 lab=vss}
T {flag driver for first_edge and level_up} 680 790 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 720 900 0 0 {name=M22 W=1.26 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 740 930 0 0 {name=l85 lab=fired}
C {devices/lab_pin.sym} 700 900 0 0 {name=l86 lab=qb}
C {devices/lab_pin.sym} 740 870 0 0 {name=l87 lab=vddl}
C {devices/lab_pin.sym} 740 900 0 0 {name=l88 lab=vddl}
C {sky130_fd_pr/nfet_01v8.sym} 960 900 0 0 {name=M23 W=0.63 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 980 870 0 0 {name=l89 lab=fired}
C {devices/lab_pin.sym} 940 900 0 0 {name=l90 lab=qb}
C {devices/lab_pin.sym} 980 930 0 0 {name=l91 lab=vss}
C {devices/lab_pin.sym} 980 900 0 0 {name=l92 lab=vss}
T {weak keeper, holds qb through a conversion and speeds a late decision} 1160 790 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 900 0 0 {name=M24 W=0.42 L=0.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 930 0 0 {name=l93 lab=qb}
C {devices/lab_pin.sym} 1180 900 0 0 {name=l94 lab=fired}
C {devices/lab_pin.sym} 1220 870 0 0 {name=l95 lab=vddl}
C {devices/lab_pin.sym} 1220 900 0 0 {name=l96 lab=vddl}
C {sky130_fd_pr/nfet_01v8.sym} 0 1200 0 0 {name=M25 W=0.42 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 1170 0 0 {name=l97 lab=qb}
C {devices/lab_pin.sym} -20 1200 0 0 {name=l98 lab=fired}
C {devices/lab_pin.sym} 20 1230 0 0 {name=l99 lab=vss}
C {devices/lab_pin.sym} 20 1200 0 0 {name=l100 lab=vss}
T {rearm clears the stored flag} 200 1090 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 240 1200 0 0 {name=M26 W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 260 1230 0 0 {name=l101 lab=rearmb}
C {devices/lab_pin.sym} 220 1200 0 0 {name=l102 lab=rearm}
C {devices/lab_pin.sym} 260 1170 0 0 {name=l103 lab=vddl}
C {devices/lab_pin.sym} 260 1200 0 0 {name=l104 lab=vddl}
C {sky130_fd_pr/nfet_01v8.sym} 480 1200 0 0 {name=M27 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 500 1170 0 0 {name=l105 lab=rearmb}
C {devices/lab_pin.sym} 460 1200 0 0 {name=l106 lab=rearm}
C {devices/lab_pin.sym} 500 1230 0 0 {name=l107 lab=vss}
C {devices/lab_pin.sym} 500 1200 0 0 {name=l108 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 720 1200 0 0 {name=M28 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 740 1230 0 0 {name=l109 lab=qb}
C {devices/lab_pin.sym} 700 1200 0 0 {name=l110 lab=rearmb}
C {devices/lab_pin.sym} 740 1170 0 0 {name=l111 lab=vddl}
C {devices/lab_pin.sym} 740 1200 0 0 {name=l112 lab=vddl}
