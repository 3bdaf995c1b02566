dll near lock from vctrl 1.0 with ideal rails, 5 ps steps
.param vddl_level=1.2

vsup vdd 0 {vdd}
vgnd vss 0 0
vlow vddl_src 0 {vddl_level}
rlow vddl_src vddl 1
vclk clk_src 0 pulse(0 {vdd} 1n 50p 50p 3.075n 6.25n)
rclk clk_src clk 50
vhold hold_src 0 pwl(0 0 1.3n 0 1.35n 1.8)
rhold hold_src hold_n 50

xbuf clk clk_l clk_cnt vdd vddl vss clk_buf
xdll clk_l hold_n vctrl vbuf t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 t16 t17 t18 t19 t20 t21 t22 t23 t24 t25 t26 t27 t28 t29 t30 t31 t32 vdd vddl vss dll
.include ../spice/dll.spice
xcnt vss clk_cnt vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xidac vbuf vss sky130_fd_pr__cap_mim_m3_1 W=15.8 L=15.8 MF=1 m=1
xln1 vss t1 vss vss sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xlp1 vddl t1 vddl vddl sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xln2 vss t2 vss vss sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xlp2 vddl t2 vddl vddl sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xln3 vss t3 vss vss sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xlp3 vddl t3 vddl vddl sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xln4 vss t4 vss vss sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xlp4 vddl t4 vddl vddl sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xln5 vss t5 vss vss sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xlp5 vddl t5 vddl vddl sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xln6 vss t6 vss vss sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xlp6 vddl t6 vddl vddl sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xln7 vss t7 vss vss sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xlp7 vddl t7 vddl vddl sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xln8 vss t8 vss vss sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xlp8 vddl t8 vddl vddl sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xln9 vss t9 vss vss sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xlp9 vddl t9 vddl vddl sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xln10 vss t10 vss vss sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xlp10 vddl t10 vddl vddl sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xln11 vss t11 vss vss sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xlp11 vddl t11 vddl vddl sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xln12 vss t12 vss vss sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xlp12 vddl t12 vddl vddl sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xln13 vss t13 vss vss sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xlp13 vddl t13 vddl vddl sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xln14 vss t14 vss vss sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xlp14 vddl t14 vddl vddl sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xln15 vss t15 vss vss sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xlp15 vddl t15 vddl vddl sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xln16 vss t16 vss vss sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xlp16 vddl t16 vddl vddl sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xln17 vss t17 vss vss sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xlp17 vddl t17 vddl vddl sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xln18 vss t18 vss vss sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xlp18 vddl t18 vddl vddl sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xln19 vss t19 vss vss sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xlp19 vddl t19 vddl vddl sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xln20 vss t20 vss vss sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xlp20 vddl t20 vddl vddl sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xln21 vss t21 vss vss sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xlp21 vddl t21 vddl vddl sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xln22 vss t22 vss vss sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xlp22 vddl t22 vddl vddl sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xln23 vss t23 vss vss sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xlp23 vddl t23 vddl vddl sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xln24 vss t24 vss vss sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xlp24 vddl t24 vddl vddl sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xln25 vss t25 vss vss sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xlp25 vddl t25 vddl vddl sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xln26 vss t26 vss vss sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xlp26 vddl t26 vddl vddl sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xln27 vss t27 vss vss sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xlp27 vddl t27 vddl vddl sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xln28 vss t28 vss vss sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xlp28 vddl t28 vddl vddl sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xln29 vss t29 vss vss sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xlp29 vddl t29 vddl vddl sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xln30 vss t30 vss vss sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xlp30 vddl t30 vddl vddl sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xln31 vss t31 vss vss sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xlp31 vddl t31 vddl vddl sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xln32 vss t32 vss vss sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xlp32 vddl t32 vddl vddl sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ic v(vctrl)=1.0

.control
set num_threads=1
save clk_l t32 vctrl vbuf xdll.up xdll.dn
tran 5p 300n 0 5p
let period = 6.25n
let k = 0
dowhile k < 42
  let from = 19.5n + k * period
  meas tran edge_clk when v(clk_l)=0.6 rise=1 td=$&from
  let from_line = edge_clk + period / 2
  meas tran edge_line when v(t32)=0.6 rise=1 td=$&from_line
  meas tran up_rise when v(xdll.up)=0.6 rise=1 td=$&from
  meas tran up_fall when v(xdll.up)=0.6 fall=1 td=$&up_rise
  meas tran dn_rise when v(xdll.dn)=0.6 rise=1 td=$&from
  meas tran dn_fall when v(xdll.dn)=0.6 fall=1 td=$&dn_rise
  meas tran vc find v(vctrl) at=$&from
  meas tran line_edge when v(t32)=0.6 rise=1 td=$&from
  let dk = (dn_rise - line_edge) * 1e12
  let uk = (up_rise - from) * 1e12
  let lk = (line_edge - from) * 1e12
  let err = ((edge_line - edge_clk) / period - 1) * 100
  let wu = (up_fall - up_rise) * 1e12
  let wd = (dn_fall - dn_rise) * 1e12
  let sk = (up_rise - edge_clk) * 1e12
  echo "cycle $&k err $&err up $&wu dn $&wd up_after_clk $&sk dn_after_t32 $&dk up_at $&uk t32_at $&lk vctrl $&vc"
  let k = k + 1
end
.endc
.end
