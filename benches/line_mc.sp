line mismatch: open coarse line at its lock point, taps against an endpoint fit
.param vddl_level=1.2

vsup vdd 0 {vdd}
vgnd vss 0 0
vlow vddl_src 0 {vddl_level}
rlow vddl_src vddl 1
vclk clk_src 0 pulse(0 {vdd} 1n 50p 50p 30n 60n)
rclk clk_src clk 50
vc vctrl 0 1.0

xbuf clk clk_l clk_cnt vdd vddl vss clk_buf
xcnt vss clk_cnt vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsb vctrl vcp vddl vss starve_bias
cw_vcp vcp vss 60f

* each stage a separate instance so that every one draws its own mismatch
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

* tap_sense input and wire on every tap
xln1 vss t1 vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xlp1 vddl t1 vddl vddl sky130_fd_pr__pfet_01v8 W=1.3 L=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18
cw_t1 t1 vss 2f
xln2 vss t2 vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xlp2 vddl t2 vddl vddl sky130_fd_pr__pfet_01v8 W=1.3 L=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18
cw_t2 t2 vss 2f
xln3 vss t3 vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xlp3 vddl t3 vddl vddl sky130_fd_pr__pfet_01v8 W=1.3 L=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18
cw_t3 t3 vss 2f
xln4 vss t4 vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xlp4 vddl t4 vddl vddl sky130_fd_pr__pfet_01v8 W=1.3 L=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18
cw_t4 t4 vss 2f
xln5 vss t5 vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xlp5 vddl t5 vddl vddl sky130_fd_pr__pfet_01v8 W=1.3 L=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18
cw_t5 t5 vss 2f
xln6 vss t6 vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xlp6 vddl t6 vddl vddl sky130_fd_pr__pfet_01v8 W=1.3 L=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18
cw_t6 t6 vss 2f
xln7 vss t7 vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xlp7 vddl t7 vddl vddl sky130_fd_pr__pfet_01v8 W=1.3 L=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18
cw_t7 t7 vss 2f
xln8 vss t8 vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xlp8 vddl t8 vddl vddl sky130_fd_pr__pfet_01v8 W=1.3 L=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18
cw_t8 t8 vss 2f
xln9 vss t9 vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xlp9 vddl t9 vddl vddl sky130_fd_pr__pfet_01v8 W=1.3 L=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18
cw_t9 t9 vss 2f
xln10 vss t10 vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xlp10 vddl t10 vddl vddl sky130_fd_pr__pfet_01v8 W=1.3 L=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18
cw_t10 t10 vss 2f
xln11 vss t11 vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xlp11 vddl t11 vddl vddl sky130_fd_pr__pfet_01v8 W=1.3 L=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18
cw_t11 t11 vss 2f
xln12 vss t12 vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xlp12 vddl t12 vddl vddl sky130_fd_pr__pfet_01v8 W=1.3 L=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18
cw_t12 t12 vss 2f
xln13 vss t13 vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xlp13 vddl t13 vddl vddl sky130_fd_pr__pfet_01v8 W=1.3 L=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18
cw_t13 t13 vss 2f
xln14 vss t14 vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xlp14 vddl t14 vddl vddl sky130_fd_pr__pfet_01v8 W=1.3 L=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18
cw_t14 t14 vss 2f
xln15 vss t15 vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xlp15 vddl t15 vddl vddl sky130_fd_pr__pfet_01v8 W=1.3 L=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18
cw_t15 t15 vss 2f
xln16 vss t16 vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xlp16 vddl t16 vddl vddl sky130_fd_pr__pfet_01v8 W=1.3 L=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18
cw_t16 t16 vss 2f
xln17 vss t17 vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xlp17 vddl t17 vddl vddl sky130_fd_pr__pfet_01v8 W=1.3 L=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18
cw_t17 t17 vss 2f
xln18 vss t18 vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xlp18 vddl t18 vddl vddl sky130_fd_pr__pfet_01v8 W=1.3 L=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18
cw_t18 t18 vss 2f
xln19 vss t19 vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xlp19 vddl t19 vddl vddl sky130_fd_pr__pfet_01v8 W=1.3 L=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18
cw_t19 t19 vss 2f
xln20 vss t20 vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xlp20 vddl t20 vddl vddl sky130_fd_pr__pfet_01v8 W=1.3 L=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18
cw_t20 t20 vss 2f
xln21 vss t21 vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xlp21 vddl t21 vddl vddl sky130_fd_pr__pfet_01v8 W=1.3 L=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18
cw_t21 t21 vss 2f
xln22 vss t22 vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xlp22 vddl t22 vddl vddl sky130_fd_pr__pfet_01v8 W=1.3 L=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18
cw_t22 t22 vss 2f
xln23 vss t23 vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xlp23 vddl t23 vddl vddl sky130_fd_pr__pfet_01v8 W=1.3 L=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18
cw_t23 t23 vss 2f
xln24 vss t24 vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xlp24 vddl t24 vddl vddl sky130_fd_pr__pfet_01v8 W=1.3 L=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18
cw_t24 t24 vss 2f
xln25 vss t25 vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xlp25 vddl t25 vddl vddl sky130_fd_pr__pfet_01v8 W=1.3 L=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18
cw_t25 t25 vss 2f
xln26 vss t26 vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xlp26 vddl t26 vddl vddl sky130_fd_pr__pfet_01v8 W=1.3 L=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18
cw_t26 t26 vss 2f
xln27 vss t27 vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xlp27 vddl t27 vddl vddl sky130_fd_pr__pfet_01v8 W=1.3 L=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18
cw_t27 t27 vss 2f
xln28 vss t28 vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xlp28 vddl t28 vddl vddl sky130_fd_pr__pfet_01v8 W=1.3 L=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18
cw_t28 t28 vss 2f
xln29 vss t29 vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xlp29 vddl t29 vddl vddl sky130_fd_pr__pfet_01v8 W=1.3 L=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18
cw_t29 t29 vss 2f
xln30 vss t30 vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xlp30 vddl t30 vddl vddl sky130_fd_pr__pfet_01v8 W=1.3 L=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18
cw_t30 t30 vss 2f
xln31 vss t31 vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xlp31 vddl t31 vddl vddl sky130_fd_pr__pfet_01v8 W=1.3 L=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18
cw_t31 t31 vss 2f
xln32 vss t32 vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xlp32 vddl t32 vddl vddl sky130_fd_pr__pfet_01v8 W=1.3 L=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18
cw_t32 t32 vss 2f

.control
set num_threads=1
save clk_l vddl t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 t16 t17 t18 t19 t20 t21 t22 t23 t24 t25 t26 t27 t28 t29 t30 t31 t32 

* bisection for a line delay of one period, kept in shell variables across plots
set low = 0.5
set high = 1.8
repeat 9
  let middle = ($low + $high) / 2
  set middle = "$&middle"
  alter vc dc = $middle
  tran 1p 8n 0 10p
  let half = v(vddl)[5] / 2
  meas tran start when v(clk_l)=$&half fall=1
  let probe = start + 6.25e-9
  meas tran level find v(t32) at=$&probe
  if level < half
    set high = $middle
  else
    set low = $middle
  end
  destroy all
end

* tap times at the lock point
let lock = ($low + $high) / 2
set lock = "$&lock"
alter vc dc = $lock
tran 1p 9n 0 5p
let half = v(vddl)[5] / 2
meas tran tap0 when v(clk_l)=$&half fall=1
meas tran tap1 when v(t1)=$&half cross=1
meas tran tap2 when v(t2)=$&half cross=1
meas tran tap3 when v(t3)=$&half cross=1
meas tran tap4 when v(t4)=$&half cross=1
meas tran tap5 when v(t5)=$&half cross=1
meas tran tap6 when v(t6)=$&half cross=1
meas tran tap7 when v(t7)=$&half cross=1
meas tran tap8 when v(t8)=$&half cross=1
meas tran tap9 when v(t9)=$&half cross=1
meas tran tap10 when v(t10)=$&half cross=1
meas tran tap11 when v(t11)=$&half cross=1
meas tran tap12 when v(t12)=$&half cross=1
meas tran tap13 when v(t13)=$&half cross=1
meas tran tap14 when v(t14)=$&half cross=1
meas tran tap15 when v(t15)=$&half cross=1
meas tran tap16 when v(t16)=$&half cross=1
meas tran tap17 when v(t17)=$&half cross=1
meas tran tap18 when v(t18)=$&half cross=1
meas tran tap19 when v(t19)=$&half cross=1
meas tran tap20 when v(t20)=$&half cross=1
meas tran tap21 when v(t21)=$&half cross=1
meas tran tap22 when v(t22)=$&half cross=1
meas tran tap23 when v(t23)=$&half cross=1
meas tran tap24 when v(t24)=$&half cross=1
meas tran tap25 when v(t25)=$&half cross=1
meas tran tap26 when v(t26)=$&half cross=1
meas tran tap27 when v(t27)=$&half cross=1
meas tran tap28 when v(t28)=$&half cross=1
meas tran tap29 when v(t29)=$&half cross=1
meas tran tap30 when v(t30)=$&half cross=1
meas tran tap31 when v(t31)=$&half cross=1
meas tran tap32 when v(t32)=$&half cross=1
let line = tap32 - tap0
let worst = 0
let error = abs(tap1 - tap0 - line * 1 / 32) / 24.4140625e-12
if error > worst
  let worst = error
end
let error = abs(tap2 - tap0 - line * 2 / 32) / 24.4140625e-12
if error > worst
  let worst = error
end
let error = abs(tap3 - tap0 - line * 3 / 32) / 24.4140625e-12
if error > worst
  let worst = error
end
let error = abs(tap4 - tap0 - line * 4 / 32) / 24.4140625e-12
if error > worst
  let worst = error
end
let error = abs(tap5 - tap0 - line * 5 / 32) / 24.4140625e-12
if error > worst
  let worst = error
end
let error = abs(tap6 - tap0 - line * 6 / 32) / 24.4140625e-12
if error > worst
  let worst = error
end
let error = abs(tap7 - tap0 - line * 7 / 32) / 24.4140625e-12
if error > worst
  let worst = error
end
let error = abs(tap8 - tap0 - line * 8 / 32) / 24.4140625e-12
if error > worst
  let worst = error
end
let error = abs(tap9 - tap0 - line * 9 / 32) / 24.4140625e-12
if error > worst
  let worst = error
end
let error = abs(tap10 - tap0 - line * 10 / 32) / 24.4140625e-12
if error > worst
  let worst = error
end
let error = abs(tap11 - tap0 - line * 11 / 32) / 24.4140625e-12
if error > worst
  let worst = error
end
let error = abs(tap12 - tap0 - line * 12 / 32) / 24.4140625e-12
if error > worst
  let worst = error
end
let error = abs(tap13 - tap0 - line * 13 / 32) / 24.4140625e-12
if error > worst
  let worst = error
end
let error = abs(tap14 - tap0 - line * 14 / 32) / 24.4140625e-12
if error > worst
  let worst = error
end
let error = abs(tap15 - tap0 - line * 15 / 32) / 24.4140625e-12
if error > worst
  let worst = error
end
let error = abs(tap16 - tap0 - line * 16 / 32) / 24.4140625e-12
if error > worst
  let worst = error
end
let error = abs(tap17 - tap0 - line * 17 / 32) / 24.4140625e-12
if error > worst
  let worst = error
end
let error = abs(tap18 - tap0 - line * 18 / 32) / 24.4140625e-12
if error > worst
  let worst = error
end
let error = abs(tap19 - tap0 - line * 19 / 32) / 24.4140625e-12
if error > worst
  let worst = error
end
let error = abs(tap20 - tap0 - line * 20 / 32) / 24.4140625e-12
if error > worst
  let worst = error
end
let error = abs(tap21 - tap0 - line * 21 / 32) / 24.4140625e-12
if error > worst
  let worst = error
end
let error = abs(tap22 - tap0 - line * 22 / 32) / 24.4140625e-12
if error > worst
  let worst = error
end
let error = abs(tap23 - tap0 - line * 23 / 32) / 24.4140625e-12
if error > worst
  let worst = error
end
let error = abs(tap24 - tap0 - line * 24 / 32) / 24.4140625e-12
if error > worst
  let worst = error
end
let error = abs(tap25 - tap0 - line * 25 / 32) / 24.4140625e-12
if error > worst
  let worst = error
end
let error = abs(tap26 - tap0 - line * 26 / 32) / 24.4140625e-12
if error > worst
  let worst = error
end
let error = abs(tap27 - tap0 - line * 27 / 32) / 24.4140625e-12
if error > worst
  let worst = error
end
let error = abs(tap28 - tap0 - line * 28 / 32) / 24.4140625e-12
if error > worst
  let worst = error
end
let error = abs(tap29 - tap0 - line * 29 / 32) / 24.4140625e-12
if error > worst
  let worst = error
end
let error = abs(tap30 - tap0 - line * 30 / 32) / 24.4140625e-12
if error > worst
  let worst = error
end
let error = abs(tap31 - tap0 - line * 31 / 32) / 24.4140625e-12
if error > worst
  let worst = error
end
let line_ns = line * 1e9
echo "vctrl_v = $lock"
echo "line_ns = $&line_ns"
echo "tap_error_lsb = $&worst"
.endc
.end
