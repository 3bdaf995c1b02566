dll lock from power-up with reg12, bias_gen and clk_buf
.param ref_scale=1.0
.param release=351.3n

vsup vdd_src 0 pwl(0 0 200n {vdd})
rpkg vdd_src vdd_pkg 0.5
lpkg vdd_pkg vdd 1n
vgnd vss 0 0
vref vref_src 0 pwl(0 0 200n {1.5 * ref_scale})
rref vref_src vref_reg 10k
vclk clk_src 0 pulse(0 {vdd} 1n 50p 50p 3.075n 6.25n)
rclk clk_src clk 50
* hold_n rises 32 clock periods after vdd passes 75 %, 0.3 ns after a rising clk edge
vhold hold_src 0 pwl(0 0 {release} 0 {release + 50p} 1.8)
rhold hold_src hold_n 50

xreg vdd vss vref_reg vddl_dll vddl_cnv reg12
xbuf clk clk_l clk_cnt vdd vddl_dll vss clk_buf
xdll clk_l hold_n vctrl vbuf t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 t16 t17 t18 t19 t20 t21 t22 t23 t24 t25 t26 t27 t28 t29 t30 t31 t32 vdd vddl_dll vss dll
.include ../spice/dll.spice

* counter clock input, idac4 input on vbuf, tap_sense inputs
xcnt vss clk_cnt vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xidac vbuf vss sky130_fd_pr__cap_mim_m3_1 W=15.8 L=15.8 MF=1 m=1
xln1 vss t1 vss vss sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xlp1 vddl_cnv t1 vddl_cnv vddl_cnv sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xln2 vss t2 vss vss sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xlp2 vddl_cnv t2 vddl_cnv vddl_cnv sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xln3 vss t3 vss vss sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xlp3 vddl_cnv t3 vddl_cnv vddl_cnv sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xln4 vss t4 vss vss sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xlp4 vddl_cnv t4 vddl_cnv vddl_cnv sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xln5 vss t5 vss vss sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xlp5 vddl_cnv t5 vddl_cnv vddl_cnv sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xln6 vss t6 vss vss sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xlp6 vddl_cnv t6 vddl_cnv vddl_cnv sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xln7 vss t7 vss vss sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xlp7 vddl_cnv t7 vddl_cnv vddl_cnv sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xln8 vss t8 vss vss sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xlp8 vddl_cnv t8 vddl_cnv vddl_cnv sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xln9 vss t9 vss vss sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xlp9 vddl_cnv t9 vddl_cnv vddl_cnv sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xln10 vss t10 vss vss sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xlp10 vddl_cnv t10 vddl_cnv vddl_cnv sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xln11 vss t11 vss vss sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xlp11 vddl_cnv t11 vddl_cnv vddl_cnv sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xln12 vss t12 vss vss sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xlp12 vddl_cnv t12 vddl_cnv vddl_cnv sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xln13 vss t13 vss vss sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xlp13 vddl_cnv t13 vddl_cnv vddl_cnv sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xln14 vss t14 vss vss sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xlp14 vddl_cnv t14 vddl_cnv vddl_cnv sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xln15 vss t15 vss vss sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xlp15 vddl_cnv t15 vddl_cnv vddl_cnv sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xln16 vss t16 vss vss sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xlp16 vddl_cnv t16 vddl_cnv vddl_cnv sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xln17 vss t17 vss vss sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xlp17 vddl_cnv t17 vddl_cnv vddl_cnv sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xln18 vss t18 vss vss sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xlp18 vddl_cnv t18 vddl_cnv vddl_cnv sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xln19 vss t19 vss vss sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xlp19 vddl_cnv t19 vddl_cnv vddl_cnv sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xln20 vss t20 vss vss sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xlp20 vddl_cnv t20 vddl_cnv vddl_cnv sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xln21 vss t21 vss vss sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xlp21 vddl_cnv t21 vddl_cnv vddl_cnv sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xln22 vss t22 vss vss sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xlp22 vddl_cnv t22 vddl_cnv vddl_cnv sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xln23 vss t23 vss vss sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xlp23 vddl_cnv t23 vddl_cnv vddl_cnv sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xln24 vss t24 vss vss sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xlp24 vddl_cnv t24 vddl_cnv vddl_cnv sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xln25 vss t25 vss vss sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xlp25 vddl_cnv t25 vddl_cnv vddl_cnv sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xln26 vss t26 vss vss sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xlp26 vddl_cnv t26 vddl_cnv vddl_cnv sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xln27 vss t27 vss vss sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xlp27 vddl_cnv t27 vddl_cnv vddl_cnv sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xln28 vss t28 vss vss sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xlp28 vddl_cnv t28 vddl_cnv vddl_cnv sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xln29 vss t29 vss vss sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xlp29 vddl_cnv t29 vddl_cnv vddl_cnv sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xln30 vss t30 vss vss sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xlp30 vddl_cnv t30 vddl_cnv vddl_cnv sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xln31 vss t31 vss vss sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xlp31 vddl_cnv t31 vddl_cnv vddl_cnv sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xln32 vss t32 vss vss sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xlp32 vddl_cnv t32 vddl_cnv vddl_cnv sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

.control
set num_threads=1
save clk_l t32 vddl_dll vddl_cnv vctrl vbuf
tran 5p 1.2u 0 20p

let last = length(time) - 1
let half = v(vddl_dll)[last] / 2
let period = 6.25n
let first = 360n
let cycles = floor((time[last] - first - 2 * period) / period)
let errors = vector(cycles)
let ends = vector(cycles)
let k = 0
dowhile k < cycles
  let from = first + k * period
  meas tran edge_clk when v(clk_l)=$&half rise=1 td=$&from
  let from_line = edge_clk + period / 2
  meas tran edge_line when v(t32)=$&half rise=1 td=$&from_line
  let errors[k] = ((edge_line - edge_clk) / period - 1) * 100
  let ends[k] = edge_line
  if k - 8 * floor(k / 8) = 0
    let error_now = errors[k]
    meas tran vctrl_now find v(vctrl) at=$&edge_clk
    echo "cycle $&k error_pct $&error_now vctrl $&vctrl_now"
  end
  let k = k + 1
end

* lock time is the end of the last cycle outside 0.5 %, or 99 us when the run ends unlocked, and the error is the worst of the last 10 cycles
let lock = 0
let worst = 0
let k = 0
dowhile k < cycles
  if abs(errors[k]) > 0.5
    let lock = ends[k]
  end
  if k >= cycles - 10
    if abs(errors[k]) > abs(worst)
      let worst = errors[k]
    end
  end
  let k = k + 1
end
if abs(errors[cycles - 1]) > 0.5
  let lock = 99u
end
let lock_us = lock * 1e6
echo "lock_time_us = $&lock_us"
echo "delay_error_pct = $&worst"
let vddl_dll_v = v(vddl_dll)[last]
let vddl_cnv_v = v(vddl_cnv)[last]
let vctrl_v = v(vctrl)[last]
let vbuf_offset_mv = (v(vbuf)[last] - v(vctrl)[last]) * 1000
echo "vddl_dll_v = $&vddl_dll_v"
echo "vddl_cnv_v = $&vddl_cnv_v"
echo "vctrl_v = $&vctrl_v"
echo "vbuf_offset_mv = $&vbuf_offset_mv"
.endc
.end
