v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -400 -300 0 0 {name=p1 lab=clk_cnt}
C {devices/ipin.sym} -400 -260 0 0 {name=p2 lab=hit_l}
C {devices/ipin.sym} -400 -220 0 0 {name=p3 lab=rst_n}
C {devices/opin.sym} -400 -180 0 0 {name=p4 lab=cnt_r[1:0]}
C {devices/opin.sym} -400 -140 0 0 {name=p5 lab=cnt_f[1:0]}
C {devices/iopin.sym} -400 -100 0 0 {name=p6 lab=vddl}
C {devices/iopin.sym} -400 -60 0 0 {name=p7 lab=vss}
T {next state with synchronous reset} -40 -110 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=M1 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 30 0 0 {name=l1 lab=d0}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 lab=q1b}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l3 lab=vddl}
C {devices/lab_pin.sym} 20 0 0 0 {name=l4 lab=vddl}
C {sky130_fd_pr/pfet_01v8.sym} 240 0 0 0 {name=M2 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 260 30 0 0 {name=l5 lab=d0}
C {devices/lab_pin.sym} 220 0 0 0 {name=l6 lab=rst_n}
C {devices/lab_pin.sym} 260 -30 0 0 {name=l7 lab=vddl}
C {devices/lab_pin.sym} 260 0 0 0 {name=l8 lab=vddl}
C {sky130_fd_pr/nfet_01v8.sym} 480 0 0 0 {name=M3 W=0.84 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 500 -30 0 0 {name=l9 lab=d0}
C {devices/lab_pin.sym} 460 0 0 0 {name=l10 lab=q1b}
C {devices/lab_pin.sym} 500 30 0 0 {name=l11 lab=d0_m}
C {devices/lab_pin.sym} 500 0 0 0 {name=l12 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 720 0 0 0 {name=M4 W=0.84 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 740 -30 0 0 {name=l13 lab=d0_m}
C {devices/lab_pin.sym} 700 0 0 0 {name=l14 lab=rst_n}
C {devices/lab_pin.sym} 740 30 0 0 {name=l15 lab=vss}
C {devices/lab_pin.sym} 740 0 0 0 {name=l16 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 960 0 0 0 {name=M5 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 980 30 0 0 {name=l17 lab=d1}
C {devices/lab_pin.sym} 940 0 0 0 {name=l18 lab=q0}
C {devices/lab_pin.sym} 980 -30 0 0 {name=l19 lab=vddl}
C {devices/lab_pin.sym} 980 0 0 0 {name=l20 lab=vddl}
C {sky130_fd_pr/pfet_01v8.sym} 1200 0 0 0 {name=M6 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 30 0 0 {name=l21 lab=d1}
C {devices/lab_pin.sym} 1180 0 0 0 {name=l22 lab=rst_n}
C {devices/lab_pin.sym} 1220 -30 0 0 {name=l23 lab=vddl}
C {devices/lab_pin.sym} 1220 0 0 0 {name=l24 lab=vddl}
C {sky130_fd_pr/nfet_01v8.sym} 1440 0 0 0 {name=M7 W=0.84 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1460 -30 0 0 {name=l25 lab=d1}
C {devices/lab_pin.sym} 1420 0 0 0 {name=l26 lab=q0}
C {devices/lab_pin.sym} 1460 30 0 0 {name=l27 lab=d1_m}
C {devices/lab_pin.sym} 1460 0 0 0 {name=l28 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1680 0 0 0 {name=M8 W=0.84 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1700 -30 0 0 {name=l29 lab=d1_m}
C {devices/lab_pin.sym} 1660 0 0 0 {name=l30 lab=rst_n}
C {devices/lab_pin.sym} 1700 30 0 0 {name=l31 lab=vss}
C {devices/lab_pin.sym} 1700 0 0 0 {name=l32 lab=vss}
T {rising-edge stage of bit 0, output q0} -40 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 300 0 0 {name=M9 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 330 0 0 {name=l33 lab=r0_s}
C {devices/lab_pin.sym} -20 300 0 0 {name=l34 lab=d0}
C {devices/lab_pin.sym} 20 270 0 0 {name=l35 lab=vddl}
C {devices/lab_pin.sym} 20 300 0 0 {name=l36 lab=vddl}
C {sky130_fd_pr/pfet_01v8.sym} 240 300 0 0 {name=M10 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 260 330 0 0 {name=l37 lab=r0_a}
C {devices/lab_pin.sym} 220 300 0 0 {name=l38 lab=clk_cnt}
C {devices/lab_pin.sym} 260 270 0 0 {name=l39 lab=r0_s}
C {devices/lab_pin.sym} 260 300 0 0 {name=l40 lab=vddl}
C {sky130_fd_pr/nfet_01v8.sym} 480 300 0 0 {name=M11 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 500 270 0 0 {name=l41 lab=r0_a}
C {devices/lab_pin.sym} 460 300 0 0 {name=l42 lab=d0}
C {devices/lab_pin.sym} 500 330 0 0 {name=l43 lab=vss}
C {devices/lab_pin.sym} 500 300 0 0 {name=l44 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 720 300 0 0 {name=M12 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 740 330 0 0 {name=l45 lab=r0_b}
C {devices/lab_pin.sym} 700 300 0 0 {name=l46 lab=clk_cnt}
C {devices/lab_pin.sym} 740 270 0 0 {name=l47 lab=vddl}
C {devices/lab_pin.sym} 740 300 0 0 {name=l48 lab=vddl}
C {sky130_fd_pr/nfet_01v8.sym} 960 300 0 0 {name=M13 W=0.84 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 980 270 0 0 {name=l49 lab=r0_b}
C {devices/lab_pin.sym} 940 300 0 0 {name=l50 lab=r0_a}
C {devices/lab_pin.sym} 980 330 0 0 {name=l51 lab=r0_t}
C {devices/lab_pin.sym} 980 300 0 0 {name=l52 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1200 300 0 0 {name=M14 W=0.84 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 270 0 0 {name=l53 lab=r0_t}
C {devices/lab_pin.sym} 1180 300 0 0 {name=l54 lab=clk_cnt}
C {devices/lab_pin.sym} 1220 330 0 0 {name=l55 lab=vss}
C {devices/lab_pin.sym} 1220 300 0 0 {name=l56 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1440 300 0 0 {name=M15 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1460 330 0 0 {name=l57 lab=q0}
C {devices/lab_pin.sym} 1420 300 0 0 {name=l58 lab=r0_b}
C {devices/lab_pin.sym} 1460 270 0 0 {name=l59 lab=vddl}
C {devices/lab_pin.sym} 1460 300 0 0 {name=l60 lab=vddl}
C {sky130_fd_pr/nfet_01v8.sym} 1680 300 0 0 {name=M16 W=0.84 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1700 270 0 0 {name=l61 lab=q0}
C {devices/lab_pin.sym} 1660 300 0 0 {name=l62 lab=clk_cnt}
C {devices/lab_pin.sym} 1700 330 0 0 {name=l63 lab=r0_u}
C {devices/lab_pin.sym} 1700 300 0 0 {name=l64 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 0 600 0 0 {name=M17 W=0.84 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 570 0 0 {name=l65 lab=r0_u}
C {devices/lab_pin.sym} -20 600 0 0 {name=l66 lab=r0_b}
C {devices/lab_pin.sym} 20 630 0 0 {name=l67 lab=vss}
C {devices/lab_pin.sym} 20 600 0 0 {name=l68 lab=vss}
T {rising-edge stage of bit 1, output q1} 200 490 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 240 600 0 0 {name=M18 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 260 630 0 0 {name=l69 lab=r1_s}
C {devices/lab_pin.sym} 220 600 0 0 {name=l70 lab=d1}
C {devices/lab_pin.sym} 260 570 0 0 {name=l71 lab=vddl}
C {devices/lab_pin.sym} 260 600 0 0 {name=l72 lab=vddl}
C {sky130_fd_pr/pfet_01v8.sym} 480 600 0 0 {name=M19 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 500 630 0 0 {name=l73 lab=r1_a}
C {devices/lab_pin.sym} 460 600 0 0 {name=l74 lab=clk_cnt}
C {devices/lab_pin.sym} 500 570 0 0 {name=l75 lab=r1_s}
C {devices/lab_pin.sym} 500 600 0 0 {name=l76 lab=vddl}
C {sky130_fd_pr/nfet_01v8.sym} 720 600 0 0 {name=M20 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 740 570 0 0 {name=l77 lab=r1_a}
C {devices/lab_pin.sym} 700 600 0 0 {name=l78 lab=d1}
C {devices/lab_pin.sym} 740 630 0 0 {name=l79 lab=vss}
C {devices/lab_pin.sym} 740 600 0 0 {name=l80 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 960 600 0 0 {name=M21 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 980 630 0 0 {name=l81 lab=r1_b}
C {devices/lab_pin.sym} 940 600 0 0 {name=l82 lab=clk_cnt}
C {devices/lab_pin.sym} 980 570 0 0 {name=l83 lab=vddl}
C {devices/lab_pin.sym} 980 600 0 0 {name=l84 lab=vddl}
C {sky130_fd_pr/nfet_01v8.sym} 1200 600 0 0 {name=M22 W=0.84 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 570 0 0 {name=l85 lab=r1_b}
C {devices/lab_pin.sym} 1180 600 0 0 {name=l86 lab=r1_a}
C {devices/lab_pin.sym} 1220 630 0 0 {name=l87 lab=r1_t}
C {devices/lab_pin.sym} 1220 600 0 0 {name=l88 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1440 600 0 0 {name=M23 W=0.84 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1460 570 0 0 {name=l89 lab=r1_t}
C {devices/lab_pin.sym} 1420 600 0 0 {name=l90 lab=clk_cnt}
C {devices/lab_pin.sym} 1460 630 0 0 {name=l91 lab=vss}
C {devices/lab_pin.sym} 1460 600 0 0 {name=l92 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1680 600 0 0 {name=M24 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1700 630 0 0 {name=l93 lab=q1}
C {devices/lab_pin.sym} 1660 600 0 0 {name=l94 lab=r1_b}
C {devices/lab_pin.sym} 1700 570 0 0 {name=l95 lab=vddl}
C {devices/lab_pin.sym} 1700 600 0 0 {name=l96 lab=vddl}
C {sky130_fd_pr/nfet_01v8.sym} 0 900 0 0 {name=M25 W=0.84 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 870 0 0 {name=l97 lab=q1}
C {devices/lab_pin.sym} -20 900 0 0 {name=l98 lab=clk_cnt}
C {devices/lab_pin.sym} 20 930 0 0 {name=l99 lab=r1_u}
C {devices/lab_pin.sym} 20 900 0 0 {name=l100 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 240 900 0 0 {name=M26 W=0.84 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 260 870 0 0 {name=l101 lab=r1_u}
C {devices/lab_pin.sym} 220 900 0 0 {name=l102 lab=r1_b}
C {devices/lab_pin.sym} 260 930 0 0 {name=l103 lab=vss}
C {devices/lab_pin.sym} 260 900 0 0 {name=l104 lab=vss}
T {static copies, the tspc outputs hold dynamically while the clock is low} 440 790 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 480 900 0 0 {name=M27 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 500 930 0 0 {name=l105 lab=q0b}
C {devices/lab_pin.sym} 460 900 0 0 {name=l106 lab=q0}
C {devices/lab_pin.sym} 500 870 0 0 {name=l107 lab=vddl}
C {devices/lab_pin.sym} 500 900 0 0 {name=l108 lab=vddl}
C {sky130_fd_pr/nfet_01v8.sym} 720 900 0 0 {name=M28 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 740 870 0 0 {name=l109 lab=q0b}
C {devices/lab_pin.sym} 700 900 0 0 {name=l110 lab=q0}
C {devices/lab_pin.sym} 740 930 0 0 {name=l111 lab=vss}
C {devices/lab_pin.sym} 740 900 0 0 {name=l112 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 960 900 0 0 {name=M29 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 980 930 0 0 {name=l113 lab=q1b}
C {devices/lab_pin.sym} 940 900 0 0 {name=l114 lab=q1}
C {devices/lab_pin.sym} 980 870 0 0 {name=l115 lab=vddl}
C {devices/lab_pin.sym} 980 900 0 0 {name=l116 lab=vddl}
C {sky130_fd_pr/nfet_01v8.sym} 1200 900 0 0 {name=M30 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 870 0 0 {name=l117 lab=q1b}
C {devices/lab_pin.sym} 1180 900 0 0 {name=l118 lab=q1}
C {devices/lab_pin.sym} 1220 930 0 0 {name=l119 lab=vss}
C {devices/lab_pin.sym} 1220 900 0 0 {name=l120 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1440 900 0 0 {name=M31 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1460 930 0 0 {name=l121 lab=g0}
C {devices/lab_pin.sym} 1420 900 0 0 {name=l122 lab=q0b}
C {devices/lab_pin.sym} 1460 870 0 0 {name=l123 lab=vddl}
C {devices/lab_pin.sym} 1460 900 0 0 {name=l124 lab=vddl}
C {sky130_fd_pr/nfet_01v8.sym} 1680 900 0 0 {name=M32 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1700 870 0 0 {name=l125 lab=g0}
C {devices/lab_pin.sym} 1660 900 0 0 {name=l126 lab=q0b}
C {devices/lab_pin.sym} 1700 930 0 0 {name=l127 lab=vss}
C {devices/lab_pin.sym} 1700 900 0 0 {name=l128 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 0 1200 0 0 {name=M33 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 1230 0 0 {name=l129 lab=g1}
C {devices/lab_pin.sym} -20 1200 0 0 {name=l130 lab=q1b}
C {devices/lab_pin.sym} 20 1170 0 0 {name=l131 lab=vddl}
C {devices/lab_pin.sym} 20 1200 0 0 {name=l132 lab=vddl}
C {sky130_fd_pr/nfet_01v8.sym} 240 1200 0 0 {name=M34 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 260 1170 0 0 {name=l133 lab=g1}
C {devices/lab_pin.sym} 220 1200 0 0 {name=l134 lab=q1b}
C {devices/lab_pin.sym} 260 1230 0 0 {name=l135 lab=vss}
C {devices/lab_pin.sym} 260 1200 0 0 {name=l136 lab=vss}
T {falling-edge clock} 440 1090 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 480 1200 0 0 {name=M35 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 500 1230 0 0 {name=l137 lab=clk_b}
C {devices/lab_pin.sym} 460 1200 0 0 {name=l138 lab=clk_cnt}
C {devices/lab_pin.sym} 500 1170 0 0 {name=l139 lab=vddl}
C {devices/lab_pin.sym} 500 1200 0 0 {name=l140 lab=vddl}
C {sky130_fd_pr/nfet_01v8.sym} 720 1200 0 0 {name=M36 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 740 1170 0 0 {name=l141 lab=clk_b}
C {devices/lab_pin.sym} 700 1200 0 0 {name=l142 lab=clk_cnt}
C {devices/lab_pin.sym} 740 1230 0 0 {name=l143 lab=vss}
C {devices/lab_pin.sym} 740 1200 0 0 {name=l144 lab=vss}
T {falling-edge copy} 920 1090 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 960 1200 0 0 {name=M37 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 980 1230 0 0 {name=l145 lab=f0_s}
C {devices/lab_pin.sym} 940 1200 0 0 {name=l146 lab=g0}
C {devices/lab_pin.sym} 980 1170 0 0 {name=l147 lab=vddl}
C {devices/lab_pin.sym} 980 1200 0 0 {name=l148 lab=vddl}
C {sky130_fd_pr/pfet_01v8.sym} 1200 1200 0 0 {name=M38 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 1230 0 0 {name=l149 lab=f0_a}
C {devices/lab_pin.sym} 1180 1200 0 0 {name=l150 lab=clk_b}
C {devices/lab_pin.sym} 1220 1170 0 0 {name=l151 lab=f0_s}
C {devices/lab_pin.sym} 1220 1200 0 0 {name=l152 lab=vddl}
C {sky130_fd_pr/nfet_01v8.sym} 1440 1200 0 0 {name=M39 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1460 1170 0 0 {name=l153 lab=f0_a}
C {devices/lab_pin.sym} 1420 1200 0 0 {name=l154 lab=g0}
C {devices/lab_pin.sym} 1460 1230 0 0 {name=l155 lab=vss}
C {devices/lab_pin.sym} 1460 1200 0 0 {name=l156 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1680 1200 0 0 {name=M40 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1700 1230 0 0 {name=l157 lab=f0_b}
C {devices/lab_pin.sym} 1660 1200 0 0 {name=l158 lab=clk_b}
C {devices/lab_pin.sym} 1700 1170 0 0 {name=l159 lab=vddl}
C {devices/lab_pin.sym} 1700 1200 0 0 {name=l160 lab=vddl}
C {sky130_fd_pr/nfet_01v8.sym} 0 1500 0 0 {name=M41 W=0.84 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 1470 0 0 {name=l161 lab=f0_b}
C {devices/lab_pin.sym} -20 1500 0 0 {name=l162 lab=f0_a}
C {devices/lab_pin.sym} 20 1530 0 0 {name=l163 lab=f0_t}
C {devices/lab_pin.sym} 20 1500 0 0 {name=l164 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 240 1500 0 0 {name=M42 W=0.84 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 260 1470 0 0 {name=l165 lab=f0_t}
C {devices/lab_pin.sym} 220 1500 0 0 {name=l166 lab=clk_b}
C {devices/lab_pin.sym} 260 1530 0 0 {name=l167 lab=vss}
C {devices/lab_pin.sym} 260 1500 0 0 {name=l168 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 480 1500 0 0 {name=M43 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 500 1530 0 0 {name=l169 lab=f0b}
C {devices/lab_pin.sym} 460 1500 0 0 {name=l170 lab=f0_b}
C {devices/lab_pin.sym} 500 1470 0 0 {name=l171 lab=vddl}
C {devices/lab_pin.sym} 500 1500 0 0 {name=l172 lab=vddl}
C {sky130_fd_pr/nfet_01v8.sym} 720 1500 0 0 {name=M44 W=0.84 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 740 1470 0 0 {name=l173 lab=f0b}
C {devices/lab_pin.sym} 700 1500 0 0 {name=l174 lab=clk_b}
C {devices/lab_pin.sym} 740 1530 0 0 {name=l175 lab=f0_u}
C {devices/lab_pin.sym} 740 1500 0 0 {name=l176 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 960 1500 0 0 {name=M45 W=0.84 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 980 1470 0 0 {name=l177 lab=f0_u}
C {devices/lab_pin.sym} 940 1500 0 0 {name=l178 lab=f0_b}
C {devices/lab_pin.sym} 980 1530 0 0 {name=l179 lab=vss}
C {devices/lab_pin.sym} 980 1500 0 0 {name=l180 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1200 1500 0 0 {name=M46 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 1530 0 0 {name=l181 lab=f1_s}
C {devices/lab_pin.sym} 1180 1500 0 0 {name=l182 lab=g1}
C {devices/lab_pin.sym} 1220 1470 0 0 {name=l183 lab=vddl}
C {devices/lab_pin.sym} 1220 1500 0 0 {name=l184 lab=vddl}
C {sky130_fd_pr/pfet_01v8.sym} 1440 1500 0 0 {name=M47 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1460 1530 0 0 {name=l185 lab=f1_a}
C {devices/lab_pin.sym} 1420 1500 0 0 {name=l186 lab=clk_b}
C {devices/lab_pin.sym} 1460 1470 0 0 {name=l187 lab=f1_s}
C {devices/lab_pin.sym} 1460 1500 0 0 {name=l188 lab=vddl}
C {sky130_fd_pr/nfet_01v8.sym} 1680 1500 0 0 {name=M48 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1700 1470 0 0 {name=l189 lab=f1_a}
C {devices/lab_pin.sym} 1660 1500 0 0 {name=l190 lab=g1}
C {devices/lab_pin.sym} 1700 1530 0 0 {name=l191 lab=vss}
C {devices/lab_pin.sym} 1700 1500 0 0 {name=l192 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 0 1800 0 0 {name=M49 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 1830 0 0 {name=l193 lab=f1_b}
C {devices/lab_pin.sym} -20 1800 0 0 {name=l194 lab=clk_b}
C {devices/lab_pin.sym} 20 1770 0 0 {name=l195 lab=vddl}
C {devices/lab_pin.sym} 20 1800 0 0 {name=l196 lab=vddl}
C {sky130_fd_pr/nfet_01v8.sym} 240 1800 0 0 {name=M50 W=0.84 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 260 1770 0 0 {name=l197 lab=f1_b}
C {devices/lab_pin.sym} 220 1800 0 0 {name=l198 lab=f1_a}
C {devices/lab_pin.sym} 260 1830 0 0 {name=l199 lab=f1_t}
C {devices/lab_pin.sym} 260 1800 0 0 {name=l200 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 480 1800 0 0 {name=M51 W=0.84 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 500 1770 0 0 {name=l201 lab=f1_t}
C {devices/lab_pin.sym} 460 1800 0 0 {name=l202 lab=clk_b}
C {devices/lab_pin.sym} 500 1830 0 0 {name=l203 lab=vss}
C {devices/lab_pin.sym} 500 1800 0 0 {name=l204 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 720 1800 0 0 {name=M52 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 740 1830 0 0 {name=l205 lab=f1b}
C {devices/lab_pin.sym} 700 1800 0 0 {name=l206 lab=f1_b}
C {devices/lab_pin.sym} 740 1770 0 0 {name=l207 lab=vddl}
C {devices/lab_pin.sym} 740 1800 0 0 {name=l208 lab=vddl}
C {sky130_fd_pr/nfet_01v8.sym} 960 1800 0 0 {name=M53 W=0.84 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 980 1770 0 0 {name=l209 lab=f1b}
C {devices/lab_pin.sym} 940 1800 0 0 {name=l210 lab=clk_b}
C {devices/lab_pin.sym} 980 1830 0 0 {name=l211 lab=f1_u}
C {devices/lab_pin.sym} 980 1800 0 0 {name=l212 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1200 1800 0 0 {name=M54 W=0.84 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 1770 0 0 {name=l213 lab=f1_u}
C {devices/lab_pin.sym} 1180 1800 0 0 {name=l214 lab=f1_b}
C {devices/lab_pin.sym} 1220 1830 0 0 {name=l215 lab=vss}
C {devices/lab_pin.sym} 1220 1800 0 0 {name=l216 lab=vss}
T {hit samplers, each output the complement of its input} 1400 1690 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1440 1800 0 0 {name=M55 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1460 1830 0 0 {name=l217 lab=h1_s}
C {devices/lab_pin.sym} 1420 1800 0 0 {name=l218 lab=g1}
C {devices/lab_pin.sym} 1460 1770 0 0 {name=l219 lab=vddl}
C {devices/lab_pin.sym} 1460 1800 0 0 {name=l220 lab=vddl}
C {sky130_fd_pr/pfet_01v8.sym} 1680 1800 0 0 {name=M56 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1700 1830 0 0 {name=l221 lab=h1_a}
C {devices/lab_pin.sym} 1660 1800 0 0 {name=l222 lab=hit_l}
C {devices/lab_pin.sym} 1700 1770 0 0 {name=l223 lab=h1_s}
C {devices/lab_pin.sym} 1700 1800 0 0 {name=l224 lab=vddl}
C {sky130_fd_pr/nfet_01v8.sym} 0 2100 0 0 {name=M57 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 2070 0 0 {name=l225 lab=h1_a}
C {devices/lab_pin.sym} -20 2100 0 0 {name=l226 lab=g1}
C {devices/lab_pin.sym} 20 2130 0 0 {name=l227 lab=vss}
C {devices/lab_pin.sym} 20 2100 0 0 {name=l228 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 240 2100 0 0 {name=M58 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 260 2130 0 0 {name=l229 lab=h1_b}
C {devices/lab_pin.sym} 220 2100 0 0 {name=l230 lab=hit_l}
C {devices/lab_pin.sym} 260 2070 0 0 {name=l231 lab=vddl}
C {devices/lab_pin.sym} 260 2100 0 0 {name=l232 lab=vddl}
C {sky130_fd_pr/nfet_01v8.sym} 480 2100 0 0 {name=M59 W=0.84 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 500 2070 0 0 {name=l233 lab=h1_b}
C {devices/lab_pin.sym} 460 2100 0 0 {name=l234 lab=h1_a}
C {devices/lab_pin.sym} 500 2130 0 0 {name=l235 lab=h1_t}
C {devices/lab_pin.sym} 500 2100 0 0 {name=l236 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 720 2100 0 0 {name=M60 W=0.84 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 740 2070 0 0 {name=l237 lab=h1_t}
C {devices/lab_pin.sym} 700 2100 0 0 {name=l238 lab=hit_l}
C {devices/lab_pin.sym} 740 2130 0 0 {name=l239 lab=vss}
C {devices/lab_pin.sym} 740 2100 0 0 {name=l240 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 960 2100 0 0 {name=M61 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 980 2130 0 0 {name=l241 lab=s_r1}
C {devices/lab_pin.sym} 940 2100 0 0 {name=l242 lab=h1_b}
C {devices/lab_pin.sym} 980 2070 0 0 {name=l243 lab=vddl}
C {devices/lab_pin.sym} 980 2100 0 0 {name=l244 lab=vddl}
C {sky130_fd_pr/nfet_01v8.sym} 1200 2100 0 0 {name=M62 W=0.84 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 2070 0 0 {name=l245 lab=s_r1}
C {devices/lab_pin.sym} 1180 2100 0 0 {name=l246 lab=hit_l}
C {devices/lab_pin.sym} 1220 2130 0 0 {name=l247 lab=h1_u}
C {devices/lab_pin.sym} 1220 2100 0 0 {name=l248 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1440 2100 0 0 {name=M63 W=0.84 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1460 2070 0 0 {name=l249 lab=h1_u}
C {devices/lab_pin.sym} 1420 2100 0 0 {name=l250 lab=h1_b}
C {devices/lab_pin.sym} 1460 2130 0 0 {name=l251 lab=vss}
C {devices/lab_pin.sym} 1460 2100 0 0 {name=l252 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1680 2100 0 0 {name=M64 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1700 2130 0 0 {name=l253 lab=h0_s}
C {devices/lab_pin.sym} 1660 2100 0 0 {name=l254 lab=g0}
C {devices/lab_pin.sym} 1700 2070 0 0 {name=l255 lab=vddl}
C {devices/lab_pin.sym} 1700 2100 0 0 {name=l256 lab=vddl}
C {sky130_fd_pr/pfet_01v8.sym} 0 2400 0 0 {name=M65 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 2430 0 0 {name=l257 lab=h0_a}
C {devices/lab_pin.sym} -20 2400 0 0 {name=l258 lab=hit_l}
C {devices/lab_pin.sym} 20 2370 0 0 {name=l259 lab=h0_s}
C {devices/lab_pin.sym} 20 2400 0 0 {name=l260 lab=vddl}
C {sky130_fd_pr/nfet_01v8.sym} 240 2400 0 0 {name=M66 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 260 2370 0 0 {name=l261 lab=h0_a}
C {devices/lab_pin.sym} 220 2400 0 0 {name=l262 lab=g0}
C {devices/lab_pin.sym} 260 2430 0 0 {name=l263 lab=vss}
C {devices/lab_pin.sym} 260 2400 0 0 {name=l264 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 480 2400 0 0 {name=M67 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 500 2430 0 0 {name=l265 lab=h0_b}
C {devices/lab_pin.sym} 460 2400 0 0 {name=l266 lab=hit_l}
C {devices/lab_pin.sym} 500 2370 0 0 {name=l267 lab=vddl}
C {devices/lab_pin.sym} 500 2400 0 0 {name=l268 lab=vddl}
C {sky130_fd_pr/nfet_01v8.sym} 720 2400 0 0 {name=M68 W=0.84 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 740 2370 0 0 {name=l269 lab=h0_b}
C {devices/lab_pin.sym} 700 2400 0 0 {name=l270 lab=h0_a}
C {devices/lab_pin.sym} 740 2430 0 0 {name=l271 lab=h0_t}
C {devices/lab_pin.sym} 740 2400 0 0 {name=l272 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 960 2400 0 0 {name=M69 W=0.84 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 980 2370 0 0 {name=l273 lab=h0_t}
C {devices/lab_pin.sym} 940 2400 0 0 {name=l274 lab=hit_l}
C {devices/lab_pin.sym} 980 2430 0 0 {name=l275 lab=vss}
C {devices/lab_pin.sym} 980 2400 0 0 {name=l276 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1200 2400 0 0 {name=M70 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 2430 0 0 {name=l277 lab=s_r0}
C {devices/lab_pin.sym} 1180 2400 0 0 {name=l278 lab=h0_b}
C {devices/lab_pin.sym} 1220 2370 0 0 {name=l279 lab=vddl}
C {devices/lab_pin.sym} 1220 2400 0 0 {name=l280 lab=vddl}
C {sky130_fd_pr/nfet_01v8.sym} 1440 2400 0 0 {name=M71 W=0.84 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1460 2370 0 0 {name=l281 lab=s_r0}
C {devices/lab_pin.sym} 1420 2400 0 0 {name=l282 lab=hit_l}
C {devices/lab_pin.sym} 1460 2430 0 0 {name=l283 lab=h0_u}
C {devices/lab_pin.sym} 1460 2400 0 0 {name=l284 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1680 2400 0 0 {name=M72 W=0.84 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1700 2370 0 0 {name=l285 lab=h0_u}
C {devices/lab_pin.sym} 1660 2400 0 0 {name=l286 lab=h0_b}
C {devices/lab_pin.sym} 1700 2430 0 0 {name=l287 lab=vss}
C {devices/lab_pin.sym} 1700 2400 0 0 {name=l288 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 0 2700 0 0 {name=M73 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 2730 0 0 {name=l289 lab=h3_s}
C {devices/lab_pin.sym} -20 2700 0 0 {name=l290 lab=f1b}
C {devices/lab_pin.sym} 20 2670 0 0 {name=l291 lab=vddl}
C {devices/lab_pin.sym} 20 2700 0 0 {name=l292 lab=vddl}
C {sky130_fd_pr/pfet_01v8.sym} 240 2700 0 0 {name=M74 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 260 2730 0 0 {name=l293 lab=h3_a}
C {devices/lab_pin.sym} 220 2700 0 0 {name=l294 lab=hit_l}
C {devices/lab_pin.sym} 260 2670 0 0 {name=l295 lab=h3_s}
C {devices/lab_pin.sym} 260 2700 0 0 {name=l296 lab=vddl}
C {sky130_fd_pr/nfet_01v8.sym} 480 2700 0 0 {name=M75 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 500 2670 0 0 {name=l297 lab=h3_a}
C {devices/lab_pin.sym} 460 2700 0 0 {name=l298 lab=f1b}
C {devices/lab_pin.sym} 500 2730 0 0 {name=l299 lab=vss}
C {devices/lab_pin.sym} 500 2700 0 0 {name=l300 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 720 2700 0 0 {name=M76 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 740 2730 0 0 {name=l301 lab=h3_b}
C {devices/lab_pin.sym} 700 2700 0 0 {name=l302 lab=hit_l}
C {devices/lab_pin.sym} 740 2670 0 0 {name=l303 lab=vddl}
C {devices/lab_pin.sym} 740 2700 0 0 {name=l304 lab=vddl}
C {sky130_fd_pr/nfet_01v8.sym} 960 2700 0 0 {name=M77 W=0.84 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 980 2670 0 0 {name=l305 lab=h3_b}
C {devices/lab_pin.sym} 940 2700 0 0 {name=l306 lab=h3_a}
C {devices/lab_pin.sym} 980 2730 0 0 {name=l307 lab=h3_t}
C {devices/lab_pin.sym} 980 2700 0 0 {name=l308 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1200 2700 0 0 {name=M78 W=0.84 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 2670 0 0 {name=l309 lab=h3_t}
C {devices/lab_pin.sym} 1180 2700 0 0 {name=l310 lab=hit_l}
C {devices/lab_pin.sym} 1220 2730 0 0 {name=l311 lab=vss}
C {devices/lab_pin.sym} 1220 2700 0 0 {name=l312 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1440 2700 0 0 {name=M79 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1460 2730 0 0 {name=l313 lab=s_f1}
C {devices/lab_pin.sym} 1420 2700 0 0 {name=l314 lab=h3_b}
C {devices/lab_pin.sym} 1460 2670 0 0 {name=l315 lab=vddl}
C {devices/lab_pin.sym} 1460 2700 0 0 {name=l316 lab=vddl}
C {sky130_fd_pr/nfet_01v8.sym} 1680 2700 0 0 {name=M80 W=0.84 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1700 2670 0 0 {name=l317 lab=s_f1}
C {devices/lab_pin.sym} 1660 2700 0 0 {name=l318 lab=hit_l}
C {devices/lab_pin.sym} 1700 2730 0 0 {name=l319 lab=h3_u}
C {devices/lab_pin.sym} 1700 2700 0 0 {name=l320 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 0 3000 0 0 {name=M81 W=0.84 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 2970 0 0 {name=l321 lab=h3_u}
C {devices/lab_pin.sym} -20 3000 0 0 {name=l322 lab=h3_b}
C {devices/lab_pin.sym} 20 3030 0 0 {name=l323 lab=vss}
C {devices/lab_pin.sym} 20 3000 0 0 {name=l324 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 240 3000 0 0 {name=M82 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 260 3030 0 0 {name=l325 lab=h2_s}
C {devices/lab_pin.sym} 220 3000 0 0 {name=l326 lab=f0b}
C {devices/lab_pin.sym} 260 2970 0 0 {name=l327 lab=vddl}
C {devices/lab_pin.sym} 260 3000 0 0 {name=l328 lab=vddl}
C {sky130_fd_pr/pfet_01v8.sym} 480 3000 0 0 {name=M83 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 500 3030 0 0 {name=l329 lab=h2_a}
C {devices/lab_pin.sym} 460 3000 0 0 {name=l330 lab=hit_l}
C {devices/lab_pin.sym} 500 2970 0 0 {name=l331 lab=h2_s}
C {devices/lab_pin.sym} 500 3000 0 0 {name=l332 lab=vddl}
C {sky130_fd_pr/nfet_01v8.sym} 720 3000 0 0 {name=M84 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 740 2970 0 0 {name=l333 lab=h2_a}
C {devices/lab_pin.sym} 700 3000 0 0 {name=l334 lab=f0b}
C {devices/lab_pin.sym} 740 3030 0 0 {name=l335 lab=vss}
C {devices/lab_pin.sym} 740 3000 0 0 {name=l336 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 960 3000 0 0 {name=M85 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 980 3030 0 0 {name=l337 lab=h2_b}
C {devices/lab_pin.sym} 940 3000 0 0 {name=l338 lab=hit_l}
C {devices/lab_pin.sym} 980 2970 0 0 {name=l339 lab=vddl}
C {devices/lab_pin.sym} 980 3000 0 0 {name=l340 lab=vddl}
C {sky130_fd_pr/nfet_01v8.sym} 1200 3000 0 0 {name=M86 W=0.84 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 2970 0 0 {name=l341 lab=h2_b}
C {devices/lab_pin.sym} 1180 3000 0 0 {name=l342 lab=h2_a}
C {devices/lab_pin.sym} 1220 3030 0 0 {name=l343 lab=h2_t}
C {devices/lab_pin.sym} 1220 3000 0 0 {name=l344 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1440 3000 0 0 {name=M87 W=0.84 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1460 2970 0 0 {name=l345 lab=h2_t}
C {devices/lab_pin.sym} 1420 3000 0 0 {name=l346 lab=hit_l}
C {devices/lab_pin.sym} 1460 3030 0 0 {name=l347 lab=vss}
C {devices/lab_pin.sym} 1460 3000 0 0 {name=l348 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1680 3000 0 0 {name=M88 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1700 3030 0 0 {name=l349 lab=s_f0}
C {devices/lab_pin.sym} 1660 3000 0 0 {name=l350 lab=h2_b}
C {devices/lab_pin.sym} 1700 2970 0 0 {name=l351 lab=vddl}
C {devices/lab_pin.sym} 1700 3000 0 0 {name=l352 lab=vddl}
C {sky130_fd_pr/nfet_01v8.sym} 0 3300 0 0 {name=M89 W=0.84 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 3270 0 0 {name=l353 lab=s_f0}
C {devices/lab_pin.sym} -20 3300 0 0 {name=l354 lab=hit_l}
C {devices/lab_pin.sym} 20 3330 0 0 {name=l355 lab=h2_u}
C {devices/lab_pin.sym} 20 3300 0 0 {name=l356 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 240 3300 0 0 {name=M90 W=0.84 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 260 3270 0 0 {name=l357 lab=h2_u}
C {devices/lab_pin.sym} 220 3300 0 0 {name=l358 lab=h2_b}
C {devices/lab_pin.sym} 260 3330 0 0 {name=l359 lab=vss}
C {devices/lab_pin.sym} 260 3300 0 0 {name=l360 lab=vss}
T {output drivers for level_up} 440 3190 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 480 3300 0 0 {name=M91 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 500 3330 0 0 {name=l361 lab=cnt_r[1]}
C {devices/lab_pin.sym} 460 3300 0 0 {name=l362 lab=s_r1}
C {devices/lab_pin.sym} 500 3270 0 0 {name=l363 lab=vddl}
C {devices/lab_pin.sym} 500 3300 0 0 {name=l364 lab=vddl}
C {sky130_fd_pr/nfet_01v8.sym} 720 3300 0 0 {name=M92 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 740 3270 0 0 {name=l365 lab=cnt_r[1]}
C {devices/lab_pin.sym} 700 3300 0 0 {name=l366 lab=s_r1}
C {devices/lab_pin.sym} 740 3330 0 0 {name=l367 lab=vss}
C {devices/lab_pin.sym} 740 3300 0 0 {name=l368 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 960 3300 0 0 {name=M93 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 980 3330 0 0 {name=l369 lab=cnt_r[0]}
C {devices/lab_pin.sym} 940 3300 0 0 {name=l370 lab=s_r0}
C {devices/lab_pin.sym} 980 3270 0 0 {name=l371 lab=vddl}
C {devices/lab_pin.sym} 980 3300 0 0 {name=l372 lab=vddl}
C {sky130_fd_pr/nfet_01v8.sym} 1200 3300 0 0 {name=M94 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 3270 0 0 {name=l373 lab=cnt_r[0]}
C {devices/lab_pin.sym} 1180 3300 0 0 {name=l374 lab=s_r0}
C {devices/lab_pin.sym} 1220 3330 0 0 {name=l375 lab=vss}
C {devices/lab_pin.sym} 1220 3300 0 0 {name=l376 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1440 3300 0 0 {name=M95 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1460 3330 0 0 {name=l377 lab=sf1b}
C {devices/lab_pin.sym} 1420 3300 0 0 {name=l378 lab=s_f1}
C {devices/lab_pin.sym} 1460 3270 0 0 {name=l379 lab=vddl}
C {devices/lab_pin.sym} 1460 3300 0 0 {name=l380 lab=vddl}
C {sky130_fd_pr/nfet_01v8.sym} 1680 3300 0 0 {name=M96 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1700 3270 0 0 {name=l381 lab=sf1b}
C {devices/lab_pin.sym} 1660 3300 0 0 {name=l382 lab=s_f1}
C {devices/lab_pin.sym} 1700 3330 0 0 {name=l383 lab=vss}
C {devices/lab_pin.sym} 1700 3300 0 0 {name=l384 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 0 3600 0 0 {name=M97 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 3630 0 0 {name=l385 lab=cnt_f[1]}
C {devices/lab_pin.sym} -20 3600 0 0 {name=l386 lab=sf1b}
C {devices/lab_pin.sym} 20 3570 0 0 {name=l387 lab=vddl}
C {devices/lab_pin.sym} 20 3600 0 0 {name=l388 lab=vddl}
C {sky130_fd_pr/nfet_01v8.sym} 240 3600 0 0 {name=M98 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 260 3570 0 0 {name=l389 lab=cnt_f[1]}
C {devices/lab_pin.sym} 220 3600 0 0 {name=l390 lab=sf1b}
C {devices/lab_pin.sym} 260 3630 0 0 {name=l391 lab=vss}
C {devices/lab_pin.sym} 260 3600 0 0 {name=l392 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 480 3600 0 0 {name=M99 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 500 3630 0 0 {name=l393 lab=sf0b}
C {devices/lab_pin.sym} 460 3600 0 0 {name=l394 lab=s_f0}
C {devices/lab_pin.sym} 500 3570 0 0 {name=l395 lab=vddl}
C {devices/lab_pin.sym} 500 3600 0 0 {name=l396 lab=vddl}
C {sky130_fd_pr/nfet_01v8.sym} 720 3600 0 0 {name=M100 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 740 3570 0 0 {name=l397 lab=sf0b}
C {devices/lab_pin.sym} 700 3600 0 0 {name=l398 lab=s_f0}
C {devices/lab_pin.sym} 740 3630 0 0 {name=l399 lab=vss}
C {devices/lab_pin.sym} 740 3600 0 0 {name=l400 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 960 3600 0 0 {name=M101 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 980 3630 0 0 {name=l401 lab=cnt_f[0]}
C {devices/lab_pin.sym} 940 3600 0 0 {name=l402 lab=sf0b}
C {devices/lab_pin.sym} 980 3570 0 0 {name=l403 lab=vddl}
C {devices/lab_pin.sym} 980 3600 0 0 {name=l404 lab=vddl}
C {sky130_fd_pr/nfet_01v8.sym} 1200 3600 0 0 {name=M102 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 3570 0 0 {name=l405 lab=cnt_f[0]}
C {devices/lab_pin.sym} 1180 3600 0 0 {name=l406 lab=sf0b}
C {devices/lab_pin.sym} 1220 3630 0 0 {name=l407 lab=vss}
C {devices/lab_pin.sym} 1220 3600 0 0 {name=l408 lab=vss}
