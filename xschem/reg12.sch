v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -400 -300 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} -400 -260 0 0 {name=p2 lab=vss}
C {devices/ipin.sym} -400 -220 0 0 {name=p3 lab=vref_reg}
C {devices/opin.sym} -400 -180 0 0 {name=p4 lab=vddl_dll}
C {devices/opin.sym} -400 -140 0 0 {name=p5 lab=vddl_cnv}
T {gate filter with the 10 kohm feed, about 3 mhz} -40 -480 0 0 0.3 0.3 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 -300 0 0 {name=C1 model=cap_mim_m3_1 W=25 L=25 MF=4 spiceprefix=X}
C {devices/lab_pin.sym} 0 -330 0 0 {name=l1 lab=vref_reg}
C {devices/lab_pin.sym} 0 -270 0 0 {name=l2 lab=vss}
T {native followers, 0.3 v below the gate at their load; the vddl_cnv follower, two thirds the width of the line follower, carries a steady current that the shunt shares with the conversions} 360 -480 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_03v3_nvt.sym} 400 -300 0 0 {name=M1 W=75 L=0.9 mult=2 nf=1 model=nfet_03v3_nvt spiceprefix=X}
C {devices/lab_pin.sym} 420 -330 0 0 {name=l3 lab=drain}
C {devices/lab_pin.sym} 380 -300 0 0 {name=l4 lab=vref_reg}
C {devices/lab_pin.sym} 420 -270 0 0 {name=l5 lab=vddl_dll}
C {devices/lab_pin.sym} 420 -300 0 0 {name=l6 lab=vss}
C {sky130_fd_pr/nfet_03v3_nvt.sym} 600 -300 0 0 {name=M2 W=100 L=0.9 nf=1 mult=1 model=nfet_03v3_nvt spiceprefix=X}
C {devices/lab_pin.sym} 620 -330 0 0 {name=l7 lab=vdd}
C {devices/lab_pin.sym} 580 -300 0 0 {name=l8 lab=vref_reg}
C {devices/lab_pin.sym} 620 -270 0 0 {name=l9 lab=vddl_cnv}
C {devices/lab_pin.sym} 620 -300 0 0 {name=l10 lab=vss}
T {cascode on the line follower with vdd filtered near 1 mhz on its gate, the follower alone rejects only 28 db at 10 mhz} 960 -480 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_03v3_nvt.sym} 1000 -300 0 0 {name=M3 W=75 L=0.9 mult=2 nf=1 model=nfet_03v3_nvt spiceprefix=X}
C {devices/lab_pin.sym} 1020 -330 0 0 {name=l11 lab=vdd}
C {devices/lab_pin.sym} 980 -300 0 0 {name=l12 lab=cascode}
C {devices/lab_pin.sym} 1020 -270 0 0 {name=l13 lab=drain}
C {devices/lab_pin.sym} 1020 -300 0 0 {name=l14 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1200 -300 0 0 {name=R3 W=0.35 L=52 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1200 -330 0 0 {name=l15 lab=vdd}
C {devices/lab_pin.sym} 1200 -270 0 0 {name=l16 lab=cascode}
C {devices/lab_pin.sym} 1180 -300 0 0 {name=l17 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1400 -300 0 0 {name=C4 model=cap_mim_m3_1 W=25 L=25 MF=2 spiceprefix=X}
C {devices/lab_pin.sym} 1400 -330 0 0 {name=l18 lab=cascode}
C {devices/lab_pin.sym} 1400 -270 0 0 {name=l19 lab=vss}
T {decoupling, about 58 pf and 200 pf} 1760 -480 0 0 0.3 0.3 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1800 -300 0 0 {name=C2 model=cap_mim_m3_1 W=30 L=30 MF=32 spiceprefix=X}
C {devices/lab_pin.sym} 1800 -330 0 0 {name=l20 lab=vddl_dll}
C {devices/lab_pin.sym} 1800 -270 0 0 {name=l21 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2000 -300 0 0 {name=C3 model=cap_mim_m3_1 W=30 L=30 MF=110 spiceprefix=X}
C {devices/lab_pin.sym} 2000 -330 0 0 {name=l22 lab=vddl_cnv}
C {devices/lab_pin.sym} 2000 -270 0 0 {name=l23 lab=vss}
T {bleeder on vddl_dll, about 30 ua; the shunt loop below is the load of vddl_cnv at idle} 2360 -480 0 0 0.3 0.3 {}
C {sky130_fd_pr/res_high_po.sym} 2400 -300 0 0 {name=R1 W=0.5 L=62 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2400 -330 0 0 {name=l24 lab=vddl_dll}
C {devices/lab_pin.sym} 2400 -270 0 0 {name=l25 lab=vss}
C {devices/lab_pin.sym} 2380 -300 0 0 {name=l26 lab=vss}
T {shunt loop: vddl_cnv held near vddl_dll, so the follower current and its gate-source drop stay fixed whatever the hit rate} -40 -80 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 100 0 0 {name=M4 W=16 L=1 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 70 0 0 {name=lr1 lab=vddl_dll}
C {devices/lab_pin.sym} -20 100 0 0 {name=lr2 lab=vb}
C {devices/lab_pin.sym} 20 130 0 0 {name=lr3 lab=vb}
C {devices/lab_pin.sym} 20 100 0 0 {name=lr4 lab=vddl_dll}
T {reference diode, wide for weak inversion, matched to m5} -40 160 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 240 100 0 0 {name=R4 W=0.5 L=150 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 240 70 0 0 {name=lr5 lab=vb}
C {devices/lab_pin.sym} 240 130 0 0 {name=lr6 lab=vss}
C {devices/lab_pin.sym} 220 100 0 0 {name=lr7 lab=vss}
T {about 100 kohm, sets 6 ua in each leg} 200 160 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 480 100 0 0 {name=M5 W=16 L=1 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 500 70 0 0 {name=lr8 lab=vddl_cnv}
C {devices/lab_pin.sym} 460 100 0 0 {name=lr9 lab=vb}
C {devices/lab_pin.sym} 500 130 0 0 {name=lr10 lab=x}
C {devices/lab_pin.sym} 500 100 0 0 {name=lr11 lab=vddl_cnv}
T {sense, same as m4, gain about 15 into r5} 440 160 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 720 100 0 0 {name=R5 W=0.5 L=150 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 720 70 0 0 {name=lr12 lab=x}
C {devices/lab_pin.sym} 720 130 0 0 {name=lr13 lab=vss}
C {devices/lab_pin.sym} 700 100 0 0 {name=lr14 lab=vss}
T {equal to r4, x near the shunt gate drop} 680 160 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 960 100 0 0 {name=M6 W=40 L=0.5 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 980 70 0 0 {name=lr15 lab=vddl_cnv}
C {devices/lab_pin.sym} 940 100 0 0 {name=lr16 lab=x}
C {devices/lab_pin.sym} 980 130 0 0 {name=lr17 lab=vss}
C {devices/lab_pin.sym} 980 100 0 0 {name=lr18 lab=vss}
T {shunt, wide enough to take the whole follower current at idle} 920 160 0 0 0.2 0.2 {}
