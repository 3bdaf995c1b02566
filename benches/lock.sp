dll lock from power-up with reg12, bias_gen, clk_buf and the tap samplers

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

xreg vdd vss vref_reg vddl_dll vddl_cnv reg12
xbuf clk clk_l clk_cnt vdd vddl_dll vss clk_buf
xdll clk_l hold_n dll_start tapb32 tapb0 vctrl vbuf t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 t16 t17 t18 t19 t20 t21 t22 t23 t24 t25 t26 t27 t28 t29 t30 t31 t32 vdd vddl_dll vss dll
.include spice/dll.spice

* channel samplers, never clocked, and tapb32 closes the loop
xs1 t1 vss q1 qb1 tapb1 vddl_dll vddl_cnv vss tap_sample
xs2 t2 vss q2 qb2 tapb2 vddl_dll vddl_cnv vss tap_sample
xs3 t3 vss q3 qb3 tapb3 vddl_dll vddl_cnv vss tap_sample
xs4 t4 vss q4 qb4 tapb4 vddl_dll vddl_cnv vss tap_sample
xs5 t5 vss q5 qb5 tapb5 vddl_dll vddl_cnv vss tap_sample
xs6 t6 vss q6 qb6 tapb6 vddl_dll vddl_cnv vss tap_sample
xs7 t7 vss q7 qb7 tapb7 vddl_dll vddl_cnv vss tap_sample
xs8 t8 vss q8 qb8 tapb8 vddl_dll vddl_cnv vss tap_sample
xs9 t9 vss q9 qb9 tapb9 vddl_dll vddl_cnv vss tap_sample
xs10 t10 vss q10 qb10 tapb10 vddl_dll vddl_cnv vss tap_sample
xs11 t11 vss q11 qb11 tapb11 vddl_dll vddl_cnv vss tap_sample
xs12 t12 vss q12 qb12 tapb12 vddl_dll vddl_cnv vss tap_sample
xs13 t13 vss q13 qb13 tapb13 vddl_dll vddl_cnv vss tap_sample
xs14 t14 vss q14 qb14 tapb14 vddl_dll vddl_cnv vss tap_sample
xs15 t15 vss q15 qb15 tapb15 vddl_dll vddl_cnv vss tap_sample
xs16 t16 vss q16 qb16 tapb16 vddl_dll vddl_cnv vss tap_sample
xs17 t17 vss q17 qb17 tapb17 vddl_dll vddl_cnv vss tap_sample
xs18 t18 vss q18 qb18 tapb18 vddl_dll vddl_cnv vss tap_sample
xs19 t19 vss q19 qb19 tapb19 vddl_dll vddl_cnv vss tap_sample
xs20 t20 vss q20 qb20 tapb20 vddl_dll vddl_cnv vss tap_sample
xs21 t21 vss q21 qb21 tapb21 vddl_dll vddl_cnv vss tap_sample
xs22 t22 vss q22 qb22 tapb22 vddl_dll vddl_cnv vss tap_sample
xs23 t23 vss q23 qb23 tapb23 vddl_dll vddl_cnv vss tap_sample
xs24 t24 vss q24 qb24 tapb24 vddl_dll vddl_cnv vss tap_sample
xs25 t25 vss q25 qb25 tapb25 vddl_dll vddl_cnv vss tap_sample
xs26 t26 vss q26 qb26 tapb26 vddl_dll vddl_cnv vss tap_sample
xs27 t27 vss q27 qb27 tapb27 vddl_dll vddl_cnv vss tap_sample
xs28 t28 vss q28 qb28 tapb28 vddl_dll vddl_cnv vss tap_sample
xs29 t29 vss q29 qb29 tapb29 vddl_dll vddl_cnv vss tap_sample
xs30 t30 vss q30 qb30 tapb30 vddl_dll vddl_cnv vss tap_sample
xs31 t31 vss q31 qb31 tapb31 vddl_dll vddl_cnv vss tap_sample
xs32 t32 vss q32 qb32 tapb32 vddl_dll vddl_cnv vss tap_sample

* counter clock input, idac4 input on vbuf
* tapb0 and tapb32 carry the channel's stop-gate input and tap wire, so ref and fb see equal loads
xload0p tapb0_load tapb0 vddl_cnv vddl_cnv sky130_fd_pr__pfet_01v8_lvt W=0.42 L=0.48 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xload0n tapb0_load tapb0 vss vss sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xload32p tapb32_load tapb32 vddl_cnv vddl_cnv sky130_fd_pr__pfet_01v8_lvt W=0.42 L=0.48 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xload32n tapb32_load tapb32 vss vss sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
cw_tapb0 tapb0 vss 4f
cw_tapb32 tapb32 vss 4f

xcnt vss clk_cnt vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xidac vbuf vss sky130_fd_pr__cap_mim_m3_1 W=15.8 L=15.8 MF=1 m=1

* logic, with the lock guard on the samplers' buffered copies and every other input low
xup8 tapb8 tapb8_h vdd vddl_dll vss level_up
xup16 tapb16 tapb16_h vdd vddl_dll vss level_up
xup24 tapb24 tapb24_h vdd vddl_dll vss level_up
.model to_logic adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p
.model from_logic dac_bridge out_low=0 out_high={vdd} t_rise=80p t_fall=80p
.model dll_logic d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/figdal_logic.vvp"] delay=300p
ainputs [clk rst_n tapb8_h tapb16_h tapb24_h vss] [d_clk d_rst_n d_tapb8 d_tapb16 d_tapb24 d_zero] to_logic
alogic [d_clk d_rst_n d_tapb8 d_tapb16 d_tapb24 d_zero d_zero d_zero d_zero d_zero d_zero d_zero d_zero d_zero d_zero d_zero d_zero d_zero d_zero d_zero d_zero d_zero d_zero d_zero d_zero d_zero d_zero d_zero d_zero d_zero d_zero d_zero d_zero d_zero d_zero d_zero d_zero d_zero d_zero d_zero d_zero d_zero d_zero d_zero d_zero d_zero d_zero d_zero d_zero d_zero d_zero d_zero d_zero d_zero d_zero d_zero d_zero d_zero d_zero d_zero d_zero d_zero d_zero d_zero d_zero d_zero d_zero]
+ [d_hold_n d_dll_start d_count_rst_n d_clear_n d_valid d_missed d_code9 d_code8 d_code7 d_code6 d_code5 d_code4 d_code3 d_code2 d_code1 d_code0]
+ dll_logic
aoutputs [d_hold_n d_dll_start] [hold_logic start_logic] from_logic
xdrive_hold hold_logic hold_n vdd vss logic_driver
xdrive_start start_logic dll_start vdd vss logic_driver
.include benches/logic_driver.spice

* the bridges would cut trtol to 1 for the whole circuit; the analog default is kept
.option xtrtol=7 klu

.control
set num_threads=1
save t0 t1 t2 t3 t32 vddl_dll vddl_cnv vctrl vbuf hold_n dll_start xreg.cascode xdll.xcp.vidle

* A cycle starts at each rising clock edge from 300 ns on. The run is checked every 25 ns and
* stops once the last 12 cycles agree within 0.03 %, inside the 0.5 % band or not; it is locked
* if the last 16 cycles are inside the band.
let period = 6.25n
let first = 300n
let stop_at = 2u
let errors = vector(320)
let ends = vector(320)
let spans = vector(320)
let cycles = 0
let lock = 0
let lock_cycle = 0
let settled = 0
let finished = 0
let limit = 500n
stop when time > $&limit
tran 5p $&stop_at 0 20p

dowhile finished = 0
  let last = length(time) - 1
  let now = time[last]
  let half = v(vddl_dll)[last] / 2
  let from = first + cycles * period
  dowhile from + 2 * period < now
    let edge_t0 = 0
    let edge_t32 = 0
    meas tran edge_t0 when v(t0)=$&half rise=1 td=$&from
    let from_line = edge_t0 + period / 2
    meas tran edge_t32 when v(t32)=$&half rise=1 td=$&from_line
    if edge_t0 < from
      echo "error: no t0 edge after $&from"
    end
    if edge_t32 < from_line
      echo "error: no t32 edge after $&from_line"
    end
    let spans[cycles] = edge_t32 - edge_t0
    let errors[cycles] = (spans[cycles] / period - 1) * 100
    let ends[cycles] = edge_t32
    if abs(errors[cycles]) > 0.5
      let lock = edge_t32
      let lock_cycle = cycles
    end
    if cycles - 8 * floor(cycles / 8) = 0
      let error_now = errors[cycles]
      meas tran vctrl_now find v(vctrl) at=$&edge_t0
      echo "cycle $&cycles error_pct $&error_now vctrl $&vctrl_now"
    end
    let cycles = cycles + 1
    let from = first + cycles * period
  end

  let high = -100
  let low = 100
  let k = cycles - 12
  dowhile k < cycles
    if errors[k] > high
      let high = errors[k]
    end
    if errors[k] < low
      let low = errors[k]
    end
    let k = k + 1
  end
  if cycles > 40
    if high - low < 0.03
      let finished = 1
      if cycles - lock_cycle > 16
        let settled = 1
      end
    end
  end
  if now > stop_at - period
    let finished = 1
  end
  if finished = 0
    delete all
    let limit = now + 25n
    stop when time > $&limit
    resume
  end
end

* settled figures over the last 8 cycles
let error_sum = 0
let span_sum = 0
let k = cycles - 8
dowhile k < cycles
  let error_sum = error_sum + errors[k]
  let span_sum = span_sum + spans[k]
  let k = k + 1
end
let delay_error_pct = error_sum / 8
let t32_t0_ps = span_sum / 8 * 1e12
* stages 1 to 3 on the rising wave and stage 1 on the falling wave, from the last cycle
let from = first + (cycles - 1) * period
meas tran edge_t0 when v(t0)=$&half rise=1 td=$&from
meas tran edge_t1 when v(t1)=$&half fall=1 td=$&edge_t0
meas tran edge_t2 when v(t2)=$&half rise=1 td=$&edge_t1
meas tran edge_t3 when v(t3)=$&half fall=1 td=$&edge_t2
meas tran edge_t0_fall when v(t0)=$&half fall=1 td=$&from
meas tran edge_t1_rise when v(t1)=$&half rise=1 td=$&edge_t0_fall
let t1_t0_ps = (edge_t1 - edge_t0) * 1e12
let t2_t1_ps = (edge_t2 - edge_t1) * 1e12
let t3_t2_ps = (edge_t3 - edge_t2) * 1e12
let t1_t0_fall_ps = (edge_t1_rise - edge_t0_fall) * 1e12
let stage_error_pct = ((t1_t0_ps + t1_t0_fall_ps) / 2 / (t32_t0_ps / 32) - 1) * 100
let lock_us = lock * 1e6
let end_us = now * 1e6
if settled = 1
  echo "lock_time_us = $&lock_us"
else
  echo "unlocked at the end of the run"
end
echo "delay_error_pct = $&delay_error_pct"
echo "t32_t0_ps = $&t32_t0_ps"
echo "t1_t0_ps = $&t1_t0_ps"
echo "t2_t1_ps = $&t2_t1_ps"
echo "t3_t2_ps = $&t3_t2_ps"
echo "t1_t0_fall_ps = $&t1_t0_fall_ps"
echo "stage_error_pct = $&stage_error_pct"
echo "stopped_us = $&end_us"
let vddl_dll_v = v(vddl_dll)[last]
let vddl_cnv_v = v(vddl_cnv)[last]
let vctrl_v = v(vctrl)[last]
let cascode_v = v(xreg.cascode)[last]
let vbuf_offset_mv = (v(vbuf)[last] - v(vctrl)[last]) * 1000
echo "vddl_dll_v = $&vddl_dll_v"
echo "vddl_cnv_v = $&vddl_cnv_v"
echo "vctrl_v = $&vctrl_v"
echo "cascode_v = $&cascode_v"
echo "vbuf_offset_mv = $&vbuf_offset_mv"
.endc
.end
