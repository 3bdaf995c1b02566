* ta_core and ta_ctrl on reg12 beside the running dll line, residues of four widths in both orders,
* the first hit comes 60 ns in, once the rails have settled
.param vctrl_lock=0.9516
.param vin=1.2
.param tfirst=60n
.param period=25n
.param r1=1090p
.param r2=1140p
.param r3=1210p
.param r4=1270p

* supplies through the package
vsup vdd_src 0 {vdd}
rpkg vdd_src vdd_pkg 0.5
lpkg vdd_pkg vdd 1n
vgnd vss 0 0
vref vref_src 0 {1.5 * ref_scale}
rref vref_src vref_reg 10k
xreg vdd vss vref_reg vddl_dll vddl reg12

* loop filter node of the dll, held at its lock value
vlock vlock_src 0 {vctrl_lock}
rlock vlock_src vctrl 10k
xcf vctrl vss sky130_fd_pr__cap_mim_m3_1 W=31.6 L=31.6 MF=1 m=1

* the dll line on vddl_dll, running at its lock vctrl with its tap buffers, so that reg12
* carries the line's current and vddl_cnv sits where the shunt loop puts it in the channel
vclk clk_src 0 pulse(0 {vdd} 0.5n 50p 50p 3.075n 6.25n)
rclk clk_src clk 50
xbuf clk clk_l clk_cnt vdd vddl_dll vss clk_buf
xcnt vss clk_cnt vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsbl vctrl vcp vddl_dll vss starve_bias
cw_vcp vcp vss 30f
xd0 clk_l t0 vctrl vcp vddl_dll vss delay_cell
xd1 t0 t1 vctrl vcp vddl_dll vss delay_cell
xd2 t1 t2 vctrl vcp vddl_dll vss delay_cell
xd3 t2 t3 vctrl vcp vddl_dll vss delay_cell
xd4 t3 t4 vctrl vcp vddl_dll vss delay_cell
xd5 t4 t5 vctrl vcp vddl_dll vss delay_cell
xd6 t5 t6 vctrl vcp vddl_dll vss delay_cell
xd7 t6 t7 vctrl vcp vddl_dll vss delay_cell
xd8 t7 t8 vctrl vcp vddl_dll vss delay_cell
xd9 t8 t9 vctrl vcp vddl_dll vss delay_cell
xd10 t9 t10 vctrl vcp vddl_dll vss delay_cell
xd11 t10 t11 vctrl vcp vddl_dll vss delay_cell
xd12 t11 t12 vctrl vcp vddl_dll vss delay_cell
xd13 t12 t13 vctrl vcp vddl_dll vss delay_cell
xd14 t13 t14 vctrl vcp vddl_dll vss delay_cell
xd15 t14 t15 vctrl vcp vddl_dll vss delay_cell
xd16 t15 t16 vctrl vcp vddl_dll vss delay_cell
xd17 t16 t17 vctrl vcp vddl_dll vss delay_cell
xd18 t17 t18 vctrl vcp vddl_dll vss delay_cell
xd19 t18 t19 vctrl vcp vddl_dll vss delay_cell
xd20 t19 t20 vctrl vcp vddl_dll vss delay_cell
xd21 t20 t21 vctrl vcp vddl_dll vss delay_cell
xd22 t21 t22 vctrl vcp vddl_dll vss delay_cell
xd23 t22 t23 vctrl vcp vddl_dll vss delay_cell
xd24 t23 t24 vctrl vcp vddl_dll vss delay_cell
xd25 t24 t25 vctrl vcp vddl_dll vss delay_cell
xd26 t25 t26 vctrl vcp vddl_dll vss delay_cell
xd27 t26 t27 vctrl vcp vddl_dll vss delay_cell
xd28 t27 t28 vctrl vcp vddl_dll vss delay_cell
xd29 t28 t29 vctrl vcp vddl_dll vss delay_cell
xd30 t29 t30 vctrl vcp vddl_dll vss delay_cell
xd31 t30 t31 vctrl vcp vddl_dll vss delay_cell
xd32 t31 t32 vctrl vcp vddl_dll vss delay_cell
xd33 t32 t_end vctrl vcp vddl_dll vss delay_cell
cw_t_end t_end vss 2f
xs0 t0 vss qn0 qbn0 tapb0 vddl_dll vddl vss tap_sample
xs1 t1 vss qn1 qbn1 tapb1 vddl_dll vddl vss tap_sample
xs2 t2 vss qn2 qbn2 tapb2 vddl_dll vddl vss tap_sample
xs3 t3 vss qn3 qbn3 tapb3 vddl_dll vddl vss tap_sample
xs4 t4 vss qn4 qbn4 tapb4 vddl_dll vddl vss tap_sample
xs5 t5 vss qn5 qbn5 tapb5 vddl_dll vddl vss tap_sample
xs6 t6 vss qn6 qbn6 tapb6 vddl_dll vddl vss tap_sample
xs7 t7 vss qn7 qbn7 tapb7 vddl_dll vddl vss tap_sample
xs8 t8 vss qn8 qbn8 tapb8 vddl_dll vddl vss tap_sample
xs9 t9 vss qn9 qbn9 tapb9 vddl_dll vddl vss tap_sample
xs10 t10 vss qn10 qbn10 tapb10 vddl_dll vddl vss tap_sample
xs11 t11 vss qn11 qbn11 tapb11 vddl_dll vddl vss tap_sample
xs12 t12 vss qn12 qbn12 tapb12 vddl_dll vddl vss tap_sample
xs13 t13 vss qn13 qbn13 tapb13 vddl_dll vddl vss tap_sample
xs14 t14 vss qn14 qbn14 tapb14 vddl_dll vddl vss tap_sample
xs15 t15 vss qn15 qbn15 tapb15 vddl_dll vddl vss tap_sample
xs16 t16 vss qn16 qbn16 tapb16 vddl_dll vddl vss tap_sample
xs17 t17 vss qn17 qbn17 tapb17 vddl_dll vddl vss tap_sample
xs18 t18 vss qn18 qbn18 tapb18 vddl_dll vddl vss tap_sample
xs19 t19 vss qn19 qbn19 tapb19 vddl_dll vddl vss tap_sample
xs20 t20 vss qn20 qbn20 tapb20 vddl_dll vddl vss tap_sample
xs21 t21 vss qn21 qbn21 tapb21 vddl_dll vddl vss tap_sample
xs22 t22 vss qn22 qbn22 tapb22 vddl_dll vddl vss tap_sample
xs23 t23 vss qn23 qbn23 tapb23 vddl_dll vddl vss tap_sample
xs24 t24 vss qn24 qbn24 tapb24 vddl_dll vddl vss tap_sample
xs25 t25 vss qn25 qbn25 tapb25 vddl_dll vddl vss tap_sample
xs26 t26 vss qn26 qbn26 tapb26 vddl_dll vddl vss tap_sample
xs27 t27 vss qn27 qbn27 tapb27 vddl_dll vddl vss tap_sample
xs28 t28 vss qn28 qbn28 tapb28 vddl_dll vddl vss tap_sample
xs29 t29 vss qn29 qbn29 tapb29 vddl_dll vddl vss tap_sample
xs30 t30 vss qn30 qbn30 tapb30 vddl_dll vddl vss tap_sample
xs31 t31 vss qn31 qbn31 tapb31 vddl_dll vddl vss tap_sample
xs32 t32 vss qn32 qbn32 tapb32 vddl_dll vddl vss tap_sample

* replica control: follower, trim dac at code 8, pmos starve bias
xbias vdd vddl_dll vss nbias pbias bias_gen
xota vctrl vbuf nbias vdd vss ota5t
xdac vdd vss vss vss vctrl vrep vbuf vdd vss idac4
xsb vrep vcp_rep vddl vss starve_bias

* hit and stop pulses through 50 ohm
vhit hit_src 0 pulse(0 {vin} {tfirst} 50p 50p 1n {period})
vsel sel_src 0 pwl(0 0
+ {tfirst + 0 * period + r1} 0 {tfirst + 0 * period + r1 + 50p} {vin} {tfirst + 0 * period + r1 + 1n} {vin} {tfirst + 0 * period + r1 + 1.05n} 0
+ {tfirst + 1 * period + r2} 0 {tfirst + 1 * period + r2 + 50p} {vin} {tfirst + 1 * period + r2 + 1n} {vin} {tfirst + 1 * period + r2 + 1.05n} 0
+ {tfirst + 2 * period + r3} 0 {tfirst + 2 * period + r3 + 50p} {vin} {tfirst + 2 * period + r3 + 1n} {vin} {tfirst + 2 * period + r3 + 1.05n} 0
+ {tfirst + 3 * period + r4} 0 {tfirst + 3 * period + r4 + 50p} {vin} {tfirst + 3 * period + r4 + 1n} {vin} {tfirst + 3 * period + r4 + 1.05n} 0
+ {tfirst + 4 * period + r4} 0 {tfirst + 4 * period + r4 + 50p} {vin} {tfirst + 4 * period + r4 + 1n} {vin} {tfirst + 4 * period + r4 + 1.05n} 0
+ {tfirst + 5 * period + r3} 0 {tfirst + 5 * period + r3 + 50p} {vin} {tfirst + 5 * period + r3 + 1n} {vin} {tfirst + 5 * period + r3 + 1.05n} 0
+ {tfirst + 6 * period + r2} 0 {tfirst + 6 * period + r2 + 50p} {vin} {tfirst + 6 * period + r2 + 1n} {vin} {tfirst + 6 * period + r2 + 1.05n} 0
+ {tfirst + 7 * period + r1} 0 {tfirst + 7 * period + r1 + 50p} {vin} {tfirst + 7 * period + r1 + 1n} {vin} {tfirst + 7 * period + r1 + 1.05n} 0)
rhit hit_src hit_in 50
rsel sel_src sel_in 50

* clear once, from the logic through a kit inverter pair on vdd
vclr clear_src 0 pwl(0 0 2n 0 2.05n {vdd} 4n {vdd} 4.05n 0)
rclr clear_src clear_in 50
xpc1 clear_b clear_in vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xnc1 clear_b clear_in vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xpc2 clear clear_b vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xnc2 clear clear_b vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* front end stand-in: a nor latch per edge, set by the pulse, reset by rearm or clear,
* then the edge_select output driver
.subckt fe_latch set rearm clear out vddl vss
xp1 qb_1 set vddl vddl sky130_fd_pr__pfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xp2 qb q qb_1 vddl sky130_fd_pr__pfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xn1 qb set vss vss sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58
xn2 qb q vss vss sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58
xp3 q_1 rearm vddl vddl sky130_fd_pr__pfet_01v8 W=3 L=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xp4 q_2 clear q_1 vddl sky130_fd_pr__pfet_01v8 W=3 L=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xp5 q qb q_2 vddl sky130_fd_pr__pfet_01v8 W=3 L=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xn3 q rearm vss vss sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58
xn4 q clear vss vss sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58
xn5 q qb vss vss sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58
xpd out qb vddl vddl sky130_fd_pr__pfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnd out qb vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends fe_latch
xfa hit_in rearm clear start vddl vss fe_latch
xfb sel_in rearm clear stop vddl vss fe_latch

xcore start stop vrep vcp_rep idle_b
+ f23 f22 f21 f20 f19 f18 f17 f16 f15 f14 f13 f12 f11 f10 f9 f8 f7 f6 f5 f4 f3 f2 f1 f0
+ start_b tb tick vdd vddl vss ta_core
xctrl start_b clear tb tick idle_b done rearm vddl vss ta_ctrl

* each fine bit and done feed one level shifter
xu0 f0 u0 vdd vddl vss level_up
xu1 f1 u1 vdd vddl vss level_up
xu2 f2 u2 vdd vddl vss level_up
xu3 f3 u3 vdd vddl vss level_up
xu4 f4 u4 vdd vddl vss level_up
xu5 f5 u5 vdd vddl vss level_up
xu6 f6 u6 vdd vddl vss level_up
xu7 f7 u7 vdd vddl vss level_up
xu8 f8 u8 vdd vddl vss level_up
xu9 f9 u9 vdd vddl vss level_up
xu10 f10 u10 vdd vddl vss level_up
xu11 f11 u11 vdd vddl vss level_up
xu12 f12 u12 vdd vddl vss level_up
xu13 f13 u13 vdd vddl vss level_up
xu14 f14 u14 vdd vddl vss level_up
xu15 f15 u15 vdd vddl vss level_up
xu16 f16 u16 vdd vddl vss level_up
xu17 f17 u17 vdd vddl vss level_up
xu18 f18 u18 vdd vddl vss level_up
xu19 f19 u19 vdd vddl vss level_up
xu20 f20 u20 vdd vddl vss level_up
xu21 f21 u21 vdd vddl vss level_up
xu22 f22 u22 vdd vddl vss level_up
xu23 f23 u23 vdd vddl vss level_up
xud done udone vdd vddl vss level_up

* rearm resets the front end, about 100 fF of gates
xlr vss rearm vss vss sky130_fd_pr__nfet_01v8 W=10 L=1 ad=2.9 as=2.9 pd=20.58 ps=20.58

* wire estimates on the long nets of the core
cw_en xcore.en vss 15f
cw_en_b xcore.en_b vss 15f
cw_start_b start_b vss 10f
cw_start start vss 10f
cw_stop stop vss 10f
cw_vrep vrep vss 20f
cw_vcp_rep vcp_rep vss 20f
cw_fine_0 f0 vss 5f
cw_fine_1 f1 vss 5f
cw_fine_2 f2 vss 5f
cw_fine_3 f3 vss 5f
cw_fine_4 f4 vss 5f
cw_fine_5 f5 vss 5f
cw_fine_6 f6 vss 5f
cw_fine_7 f7 vss 5f
cw_fine_8 f8 vss 5f
cw_fine_9 f9 vss 5f
cw_fine_10 f10 vss 5f
cw_fine_11 f11 vss 5f
cw_fine_12 f12 vss 5f
cw_fine_13 f13 vss 5f
cw_fine_14 f14 vss 5f
cw_fine_15 f15 vss 5f
cw_fine_16 f16 vss 5f
cw_fine_17 f17 vss 5f
cw_fine_18 f18 vss 5f
cw_fine_19 f19 vss 5f
cw_fine_20 f20 vss 5f
cw_fine_21 f21 vss 5f
cw_fine_22 f22 vss 5f
cw_fine_23 f23 vss 5f

.control
set num_threads=1
option klu
save start stop done rearm vddl vrep idle_b tb xcore.en xcore.en_b xcore.ra1 xcore.ra2
+ xcore.l1 xcore.l2 xcore.l3 xcore.l4 xcore.l5 xcore.l6 xcore.l7 xcore.l8 xcore.l9 xcore.l10 xcore.l11 xcore.l12
+ xcore.l13 xcore.l14 xcore.l15 xcore.l16 xcore.l17 xcore.l18 xcore.l19 xcore.l20 xcore.l21 xcore.l22 xcore.l23 xcore.l24
+ f0 f1 f2 f3 f4 f5 f6 f7 f8 f9 f10 f11 f12 f13 f14 f15 f16 f17 f18 f19 f20 f21 f22 f23
tran 5p 266n 0 20p
let vh = 0.5 * v(vddl)[0]
let ent = integ(v(xcore.en) / v(vddl))
let nconv = 8
let tfirst = 60n
let period = 25n
let failures = 0

* idle after the operating point and the clear pulse
meas tran d_pre find v(done) at=59n
meas tran r_pre find v(rearm) at=59n
meas tran s_pre find v(start) at=59n
let idle_ok = (d_pre lt vh) * (r_pre lt vh) * (s_pre lt vh)

let res = vector(nconv)
let cnt = vector(nconv)
let jl = vector(nconv)
let el = vector(nconv)
let ee = vector(nconv)
let bubbles = 0
let done_worst = 0
let rearm_end_worst = 0
let rearm_gap_min = 1
let droop_worst = 0
let taus = 0
let taun = 0
let stsum = 0
let stn = 0
let c = 0
while c lt nconv
  let t0 = tfirst + c * period - 1n
  let t1 = t0 + 20n

  * residue at the core inputs
  let ta = -1
  let tb = -1
  meas tran ta when v(start)=vh rise=1 from=$&t0 to=$&t1
  meas tran tb when v(stop)=vh rise=1 from=$&t0 to=$&t1
  let res[c] = tb - ta
  let failures = failures + (ta lt 0) + (tb lt 0)

  * done, rearm, and start back low after rearm
  let td = -1
  let tr = -1
  let tf = -1
  let tl = -1
  meas tran td when v(done)=vh rise=1 from=$&ta to=$&t1
  meas tran tr when v(rearm)=vh rise=1 from=$&ta to=$&t1
  meas tran tf when v(rearm)=vh fall=1 from=$&tr to=$&t1
  meas tran tl when v(start)=vh fall=1 from=$&ta to=$&t1
  let failures = failures + (td lt 0) + (tr lt 0) + (tf lt 0) + (tl lt 0)
  let dn = td - ta
  let rf = tf - ta
  let rg = tr - td
  let done_worst = (dn gt done_worst) * dn + (dn le done_worst) * done_worst
  let rearm_end_worst = (rf gt rearm_end_worst) * rf + (rf le rearm_end_worst) * rearm_end_worst
  let rearm_gap_min = (rg lt rearm_gap_min) * rg + (rg ge rearm_gap_min) * rearm_gap_min

  * rail droop over the conversion
  meas tran vpre find v(vddl) at=$&ta
  meas tran vmin min v(vddl) from=$&ta to=$&t1
  let dr = vpre - vmin
  let droop_worst = (dr gt droop_worst) * dr + (dr le droop_worst) * droop_worst

  * fine count 0.3 ns after done, and thermometer bubbles
  let ts = td + 0.3n
  let n = 0
  let prev = 1
  let k = 0
  while k lt 24
    meas tran fv find v(f$&k) at=$&ts
    let bit = fv gt vh
    let n = n + bit
    let bubbles = bubbles + (bit gt prev)
    let prev = bit
    let k = k + 1
  end
  let cnt[c] = n

  * stage crossings in enabled time
  meas tran eend find ent at=$&td
  let ee[c] = eend
  let j = 1
  while j le 24
    let tj = -1
    * only the stages that the front has passed by done are timed; odd stages rise, even fall
    meas tran lend find v(xcore.l$&j) at=$&td
    let passed = ((j % 2) * (lend gt vh)) + ((1 - j % 2) * (lend lt vh))
    if passed
      if j % 2
        meas tran tj when v(xcore.l$&j)=vh rise=1 from=$&ta to=$&td
      else
        meas tran tj when v(xcore.l$&j)=vh fall=1 from=$&ta to=$&td
      end
    end
    if tj gt 0
      meas tran ej find ent at=$&tj
      if j gt 1
        let stsum = stsum + ej - eprev
        let stn = stn + 1
      end
      let eprev = ej
      let jl[c] = j
      let el[c] = ej
    end
    let j = j + 1
  end

  * ring stage delay: ring a, stage 2, both edges
  let e = 1
  while e le 8
    let u1 = -1
    let u2 = -1
    meas tran u1 when v(xcore.ra1)=vh cross=$&e from=$&ta to=$&td
    meas tran u2 when v(xcore.ra2)=vh cross=$&e from=$&ta to=$&td
    if (u1 gt 0) & (u2 gt u1)
      let taus = taus + u2 - u1
      let taun = taun + 1
    end
    let e = e + 1
  end
  let failures = failures + (taun lt 8 * (c + 1))

  let rps = 1e12 * (tb - ta)
  let dns = 1e9 * dn
  let rfs = 1e9 * rf
  let drm = 1e3 * dr
  echo "conversion $&c residue_ps = $&rps fine_count = $&n done_ns = $&dns rearm_end_ns = $&rfs droop_mv = $&drm"
  let c = c + 1
end

* front position in stages, least-squares gain, residual per pass
let tau_line = stsum / stn
let tau_ring = taus / taun
let pos = jl + (ee - el) / tau_line
let mx = mean(res)
let my = mean(pos)
let slope = mean((res - mx) * (pos - my)) / mean((res - mx) * (res - mx))
let gain = slope * tau_ring
let gain_line = slope * tau_line
let fitres = pos - my - slope * (res - mx)
let fit_residual_ps = 1e12 * vecmax(abs(fitres)) * tau_line / 8
let stages_min = vecmin(pos)
let stages_max = vecmax(pos)
let done_ns = 1e9 * done_worst
let rearm_end_ns = 1e9 * rearm_end_worst
let rearm_after_done_ns = 1e9 * rearm_gap_min
let droop_mv = 1e3 * droop_worst
let tau_ring_ps = 1e12 * tau_ring
let tau_line_ps = 1e12 * tau_line
let offset_ps = 1e12 * (my / slope - mx)
let c = 0
while c lt nconv
  let fc = cnt[c]
  let pc = pos[c]
  echo "fine_$&c = $&fc"
  echo "position_$&c = $&pc"
  let c = c + 1
end
echo "gain = $&gain"
echo "gain_line = $&gain_line"
echo "fit_residual_ps = $&fit_residual_ps"
echo "stages_min = $&stages_min"
echo "stages_max = $&stages_max"
echo "offset_ps = $&offset_ps"
echo "done_ns = $&done_ns"
echo "rearm_end_ns = $&rearm_end_ns"
echo "rearm_after_done_ns = $&rearm_after_done_ns"
echo "droop_mv = $&droop_mv"
echo "tau_ring_ps = $&tau_ring_ps"
echo "tau_line_ps = $&tau_line_ps"
echo "bubbles = $&bubbles"
echo "idle_at_start = $&idle_ok"
echo "failed_measures = $&failures"
.endc
.end
