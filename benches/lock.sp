dll lock from power-up with reg12, bias_gen and clk_buf

vsup vdd_src 0 pwl(0 0 200n {vdd})
rpkg vdd_src vdd_pkg 0.5
lpkg vdd_pkg vdd 1n
vgnd vss 0 0
vref vref_src 0 pwl(0 0 200n {1.5 * ref_scale})
rref vref_src vref_reg 10k
vclk clk_src 0 pulse(0 {vdd} 1n 50p 50p 3.075n 6.25n)
rclk clk_src clk 50
* chip reset released at 75 % of the supply ramp; figdal_ctrl holds the DLL for 32 cycles
vreset reset_src 0 pwl(0 0 150n 0 150.05n {vdd})
rreset reset_src rst_n 50
xup8 t8 tap8_h vdd vddl_dll vss level_up
xup16 t16 tap16_h vdd vddl_dll vss level_up
xup24 t24 tap24_h vdd vddl_dll vss level_up
.model to_logic adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p
.model from_logic dac_bridge out_low=0 out_high={vdd} t_rise=80p t_fall=80p
.model dll_logic d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/figdal_logic.vvp"] delay=300p
ainputs [clk rst_n tap8_h tap16_h tap24_h vss] [d_clk d_rst_n d_tap8 d_tap16 d_tap24 d_zero] to_logic
alogic [d_clk d_rst_n d_tap8 d_tap16 d_tap24 d_zero d_zero d_zero d_zero d_zero d_zero d_zero d_zero d_zero d_zero d_zero d_zero d_zero d_zero d_zero d_zero d_zero d_zero d_zero d_zero d_zero d_zero d_zero d_zero d_zero d_zero d_zero d_zero d_zero d_zero d_zero d_zero d_zero d_zero d_zero d_zero d_zero d_zero d_zero d_zero d_zero d_zero d_zero d_zero d_zero d_zero d_zero d_zero d_zero d_zero d_zero d_zero d_zero d_zero d_zero d_zero d_zero d_zero d_zero d_zero d_zero]
+ [d_hold_n d_count_rst_n d_valid d_missed d_code9 d_code8 d_code7 d_code6 d_code5 d_code4 d_code3 d_code2 d_code1 d_code0]
+ dll_logic
aoutputs [d_hold_n] [hold_logic] from_logic
xdrive_hold hold_logic hold_n vdd vss logic_driver
.include benches/logic_driver.spice
* the bridges would cut trtol to 1 for the whole circuit; the analog default is kept
.option xtrtol=7 klu

xreg vdd vss vref_reg vddl_dll vddl_cnv reg12
xbuf clk clk_l clk_cnt vdd vddl_dll vss clk_buf
xdll clk_l hold_n vctrl vbuf t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 t16 t17 t18 t19 t20 t21 t22 t23 t24 t25 t26 t27 t28 t29 t30 t31 t32 vdd vddl_dll vss dll
.include spice/dll.spice

* counter clock input, idac4 input on vbuf, tap_sense inputs
xcnt vss clk_cnt vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xidac vbuf vss sky130_fd_pr__cap_mim_m3_1 W=15.8 L=15.8 MF=1 m=1
xln1 vss t1 vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xlp1 vddl_cnv t1 vddl_cnv vddl_cnv sky130_fd_pr__pfet_01v8 W=1.3 L=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18
xln2 vss t2 vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xlp2 vddl_cnv t2 vddl_cnv vddl_cnv sky130_fd_pr__pfet_01v8 W=1.3 L=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18
xln3 vss t3 vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xlp3 vddl_cnv t3 vddl_cnv vddl_cnv sky130_fd_pr__pfet_01v8 W=1.3 L=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18
xln4 vss t4 vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xlp4 vddl_cnv t4 vddl_cnv vddl_cnv sky130_fd_pr__pfet_01v8 W=1.3 L=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18
xln5 vss t5 vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xlp5 vddl_cnv t5 vddl_cnv vddl_cnv sky130_fd_pr__pfet_01v8 W=1.3 L=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18
xln6 vss t6 vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xlp6 vddl_cnv t6 vddl_cnv vddl_cnv sky130_fd_pr__pfet_01v8 W=1.3 L=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18
xln7 vss t7 vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xlp7 vddl_cnv t7 vddl_cnv vddl_cnv sky130_fd_pr__pfet_01v8 W=1.3 L=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18
xln8 vss t8 vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xlp8 vddl_cnv t8 vddl_cnv vddl_cnv sky130_fd_pr__pfet_01v8 W=1.3 L=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18
xln9 vss t9 vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xlp9 vddl_cnv t9 vddl_cnv vddl_cnv sky130_fd_pr__pfet_01v8 W=1.3 L=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18
xln10 vss t10 vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xlp10 vddl_cnv t10 vddl_cnv vddl_cnv sky130_fd_pr__pfet_01v8 W=1.3 L=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18
xln11 vss t11 vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xlp11 vddl_cnv t11 vddl_cnv vddl_cnv sky130_fd_pr__pfet_01v8 W=1.3 L=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18
xln12 vss t12 vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xlp12 vddl_cnv t12 vddl_cnv vddl_cnv sky130_fd_pr__pfet_01v8 W=1.3 L=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18
xln13 vss t13 vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xlp13 vddl_cnv t13 vddl_cnv vddl_cnv sky130_fd_pr__pfet_01v8 W=1.3 L=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18
xln14 vss t14 vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xlp14 vddl_cnv t14 vddl_cnv vddl_cnv sky130_fd_pr__pfet_01v8 W=1.3 L=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18
xln15 vss t15 vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xlp15 vddl_cnv t15 vddl_cnv vddl_cnv sky130_fd_pr__pfet_01v8 W=1.3 L=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18
xln16 vss t16 vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xlp16 vddl_cnv t16 vddl_cnv vddl_cnv sky130_fd_pr__pfet_01v8 W=1.3 L=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18
xln17 vss t17 vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xlp17 vddl_cnv t17 vddl_cnv vddl_cnv sky130_fd_pr__pfet_01v8 W=1.3 L=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18
xln18 vss t18 vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xlp18 vddl_cnv t18 vddl_cnv vddl_cnv sky130_fd_pr__pfet_01v8 W=1.3 L=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18
xln19 vss t19 vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xlp19 vddl_cnv t19 vddl_cnv vddl_cnv sky130_fd_pr__pfet_01v8 W=1.3 L=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18
xln20 vss t20 vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xlp20 vddl_cnv t20 vddl_cnv vddl_cnv sky130_fd_pr__pfet_01v8 W=1.3 L=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18
xln21 vss t21 vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xlp21 vddl_cnv t21 vddl_cnv vddl_cnv sky130_fd_pr__pfet_01v8 W=1.3 L=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18
xln22 vss t22 vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xlp22 vddl_cnv t22 vddl_cnv vddl_cnv sky130_fd_pr__pfet_01v8 W=1.3 L=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18
xln23 vss t23 vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xlp23 vddl_cnv t23 vddl_cnv vddl_cnv sky130_fd_pr__pfet_01v8 W=1.3 L=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18
xln24 vss t24 vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xlp24 vddl_cnv t24 vddl_cnv vddl_cnv sky130_fd_pr__pfet_01v8 W=1.3 L=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18
xln25 vss t25 vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xlp25 vddl_cnv t25 vddl_cnv vddl_cnv sky130_fd_pr__pfet_01v8 W=1.3 L=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18
xln26 vss t26 vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xlp26 vddl_cnv t26 vddl_cnv vddl_cnv sky130_fd_pr__pfet_01v8 W=1.3 L=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18
xln27 vss t27 vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xlp27 vddl_cnv t27 vddl_cnv vddl_cnv sky130_fd_pr__pfet_01v8 W=1.3 L=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18
xln28 vss t28 vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xlp28 vddl_cnv t28 vddl_cnv vddl_cnv sky130_fd_pr__pfet_01v8 W=1.3 L=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18
xln29 vss t29 vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xlp29 vddl_cnv t29 vddl_cnv vddl_cnv sky130_fd_pr__pfet_01v8 W=1.3 L=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18
xln30 vss t30 vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xlp30 vddl_cnv t30 vddl_cnv vddl_cnv sky130_fd_pr__pfet_01v8 W=1.3 L=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18
xln31 vss t31 vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xlp31 vddl_cnv t31 vddl_cnv vddl_cnv sky130_fd_pr__pfet_01v8 W=1.3 L=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18
xln32 vss t32 vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xlp32 vddl_cnv t32 vddl_cnv vddl_cnv sky130_fd_pr__pfet_01v8 W=1.3 L=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18

.control
set num_threads=1
save clk_l t32 vddl_dll vddl_cnv vctrl vbuf hold_n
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

* lock time is the end of the last cycle outside 0.5 %, and the error is the worst of the last 10 cycles;
* a run that ends unlocked prints no lock time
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
let lock_us = lock * 1e6
if abs(errors[cycles - 1]) > 0.5
  echo "unlocked at the end of the run"
else
  echo "lock_time_us = $&lock_us"
end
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
