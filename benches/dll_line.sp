line delay against vctrl, one edge each way
.param vddl_level=1.2

vsup vdd 0 {vdd}
vgnd vss 0 0
vlow vddl_src 0 {vddl_level}
rlow vddl_src vddl 1
vclk clk_src 0 pulse(0 {vdd} 1n 50p 50p 15n 30n)
rclk clk_src clk 50
vc vctrl 0 1.0

xbuf clk clk_l clk_cnt vdd vddl vss clk_buf
xcnt vss clk_cnt vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsb vctrl vcp vddl vss starve_bias
cw_vcp vcp vss 60f

xd1 clk_l t1 vctrl vcp vddl vss delay_cell
xd2 t1 t2 vctrl vcp vddl vss delay_cell
xd3 t2 t3 vctrl vcp vddl vss delay_cell
xd4 t3 t4 vctrl vcp vddl vss delay_cell
xd5 t4 t5 vctrl vcp vddl vss delay_cell
xd6 t5 t6 vctrl vcp vddl vss delay_cell
xd7 t6 t7 vctrl vcp vddl vss delay_cell
xd8 t7 t8 vctrl vcp vddl vss delay_cell
xd9 t8 t9 vctrl vcp vddl vss delay_cell
xd10 t9 t10 vctrl vcp vddl vss delay_cell
xd11 t10 t11 vctrl vcp vddl vss delay_cell
xd12 t11 t12 vctrl vcp vddl vss delay_cell
xd13 t12 t13 vctrl vcp vddl vss delay_cell
xd14 t13 t14 vctrl vcp vddl vss delay_cell
xd15 t14 t15 vctrl vcp vddl vss delay_cell
xd16 t15 t16 vctrl vcp vddl vss delay_cell
xd17 t16 t17 vctrl vcp vddl vss delay_cell
xd18 t17 t18 vctrl vcp vddl vss delay_cell
xd19 t18 t19 vctrl vcp vddl vss delay_cell
xd20 t19 t20 vctrl vcp vddl vss delay_cell
xd21 t20 t21 vctrl vcp vddl vss delay_cell
xd22 t21 t22 vctrl vcp vddl vss delay_cell
xd23 t22 t23 vctrl vcp vddl vss delay_cell
xd24 t23 t24 vctrl vcp vddl vss delay_cell
xd25 t24 t25 vctrl vcp vddl vss delay_cell
xd26 t25 t26 vctrl vcp vddl vss delay_cell
xd27 t26 t27 vctrl vcp vddl vss delay_cell
xd28 t27 t28 vctrl vcp vddl vss delay_cell
xd29 t28 t29 vctrl vcp vddl vss delay_cell
xd30 t29 t30 vctrl vcp vddl vss delay_cell
xd31 t30 t31 vctrl vcp vddl vss delay_cell
xd32 t31 t32 vctrl vcp vddl vss delay_cell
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
cw_t1 t1 vss 2f
cw_t2 t2 vss 2f
cw_t3 t3 vss 2f
cw_t4 t4 vss 2f
cw_t5 t5 vss 2f
cw_t6 t6 vss 2f
cw_t7 t7 vss 2f
cw_t8 t8 vss 2f
cw_t9 t9 vss 2f
cw_t10 t10 vss 2f
cw_t11 t11 vss 2f
cw_t12 t12 vss 2f
cw_t13 t13 vss 2f
cw_t14 t14 vss 2f
cw_t15 t15 vss 2f
cw_t16 t16 vss 2f
cw_t17 t17 vss 2f
cw_t18 t18 vss 2f
cw_t19 t19 vss 2f
cw_t20 t20 vss 2f
cw_t21 t21 vss 2f
cw_t22 t22 vss 2f
cw_t23 t23 vss 2f
cw_t24 t24 vss 2f
cw_t25 t25 vss 2f
cw_t26 t26 vss 2f
cw_t27 t27 vss 2f
cw_t28 t28 vss 2f
cw_t29 t29 vss 2f
cw_t30 t30 vss 2f
cw_t31 t31 vss 2f
cw_t32 t32 vss 2f

.control
set num_threads=1
save clk_l t15 t16 t31 t32 vcp vddl
foreach level 0.8 0.85 0.9 0.95 1.0 1.1 1.2 1.4 1.62 1.8 1.98
  alter vc dc = $level
  tran 1p 30n 0 10p
  let half = v(vddl)[10] / 2
  meas tran clk_up when v(clk_l)=$&half rise=1
  meas tran clk_down when v(clk_l)=$&half fall=1
  meas tran end_up when v(t32)=$&half rise=1
  meas tran end_down when v(t32)=$&half fall=1
  meas tran mid_up when v(t16)=$&half rise=1
  meas tran mid_in_down when v(t15)=$&half fall=1
  meas tran mid_down when v(t16)=$&half fall=1
  meas tran mid_in_up when v(t15)=$&half rise=1
  let line_rise = (end_up - clk_up) * 1e9
  let line_fall = (end_down - clk_down) * 1e9
  let stage_rise = (mid_up - mid_in_down) * 1e12
  let stage_fall = (mid_down - mid_in_up) * 1e12
  let vcp_level = v(vcp)[10]
  echo "vctrl $level: vcp $&vcp_level line_rise_ns $&line_rise line_fall_ns $&line_fall stage_rise_ps $&stage_rise stage_fall_ps $&stage_fall"
  destroy all
end
.endc
.end
