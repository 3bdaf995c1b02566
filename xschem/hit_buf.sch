v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {input stage on vdd, same sizes as clk_buf} -40 -380 0 0 0.3 0.3 {}
C {devices/ipin.sym} -300 -300 0 0 {name=p1 lab=hit}
C {devices/opin.sym} -200 -300 0 0 {name=p2 lab=hit_l}
C {devices/iopin.sym} -300 -220 0 0 {name=p4 lab=vdd}
C {devices/iopin.sym} -300 -180 0 0 {name=p5 lab=vddl}
C {devices/iopin.sym} -300 -140 0 0 {name=p6 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 0 -200 0 0 {name=M1 W=2 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -230 0 0 {name=l1 lab=vdd}
C {devices/lab_pin.sym} 20 -200 0 0 {name=l2 lab=vdd}
C {devices/lab_pin.sym} -20 -200 0 0 {name=l3 lab=hit}
C {devices/lab_pin.sym} 20 -170 0 0 {name=l4 lab=hitb}
C {sky130_fd_pr/nfet_01v8.sym} 0 -60 0 0 {name=M2 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -90 0 0 {name=l5 lab=hitb}
C {devices/lab_pin.sym} 20 -60 0 0 {name=l6 lab=vss}
C {devices/lab_pin.sym} -20 -60 0 0 {name=l7 lab=hit}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l8 lab=vss}
T {drives the go stack of edge_select and one inverter} 160 -380 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 -200 0 0 {name=M3 W=8 L=0.15 nf=2 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 -230 0 0 {name=l9 lab=vddl}
C {devices/lab_pin.sym} 220 -200 0 0 {name=l10 lab=vddl}
C {devices/lab_pin.sym} 180 -200 0 0 {name=l11 lab=hitb}
C {devices/lab_pin.sym} 220 -170 0 0 {name=l12 lab=hit_l}
C {sky130_fd_pr/nfet_01v8.sym} 200 -60 0 0 {name=M4 W=4 L=0.15 nf=2 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 -90 0 0 {name=l13 lab=hit_l}
C {devices/lab_pin.sym} 220 -60 0 0 {name=l14 lab=vss}
C {devices/lab_pin.sym} 180 -60 0 0 {name=l15 lab=hitb}
C {devices/lab_pin.sym} 220 -30 0 0 {name=l16 lab=vss}
