* the tap buffer of tap_sample alone, for the lock runs inside the channel benches: the line sees
* the same gates as with the whole sampler, and the latch's ten devices are left out; it must
* follow tap_sample's buffer
.subckt tap_input tap sclk qn qbn tapb vddl_line vddl vss
xm1 tapb tap vddl_line vddl_line sky130_fd_pr__pfet_01v8_lvt L=0.35 W=1.2 ad=0.348 as=0.348 pd=2.98 ps=2.98
xm2 tapb tap vss vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.84 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xm3 tapbb tapb vddl_line vddl_line sky130_fd_pr__pfet_01v8_lvt L=0.35 W=0.84 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xm4 tapbb tapb vss vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends tap_input
