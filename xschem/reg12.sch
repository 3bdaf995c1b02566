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
T {native followers, 0.3 v below the gate at their load} 360 -480 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_03v3_nvt.sym} 400 -300 0 0 {name=M1 W=75 L=0.9 mult=2 nf=1 model=nfet_03v3_nvt spiceprefix=X}
C {devices/lab_pin.sym} 420 -330 0 0 {name=l3 lab=drain}
C {devices/lab_pin.sym} 380 -300 0 0 {name=l4 lab=vref_reg}
C {devices/lab_pin.sym} 420 -270 0 0 {name=l5 lab=vddl_dll}
C {devices/lab_pin.sym} 420 -300 0 0 {name=l6 lab=vss}
C {sky130_fd_pr/nfet_03v3_nvt.sym} 600 -300 0 0 {name=M2 W=30 L=0.9 nf=1 mult=1 model=nfet_03v3_nvt spiceprefix=X}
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
T {bleeders, about 30 ua each} 2360 -480 0 0 0.3 0.3 {}
C {sky130_fd_pr/res_high_po.sym} 2400 -300 0 0 {name=R1 W=0.5 L=62 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2400 -330 0 0 {name=l24 lab=vddl_dll}
C {devices/lab_pin.sym} 2400 -270 0 0 {name=l25 lab=vss}
C {devices/lab_pin.sym} 2380 -300 0 0 {name=l26 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 2600 -300 0 0 {name=R2 W=0.5 L=62 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2600 -330 0 0 {name=l27 lab=vddl_cnv}
C {devices/lab_pin.sym} 2600 -270 0 0 {name=l28 lab=vss}
C {devices/lab_pin.sym} 2580 -300 0 0 {name=l29 lab=vss}
