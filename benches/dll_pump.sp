pfd and pump charge against the phase of t32, from the lock point

.include benches/lock_points.spice

vsup vdd_src 0 {vdd}
rpkg vdd_src vdd_pkg 0.5
lpkg vdd_pkg vdd 1n
vgnd vss 0 0
vref vref_src 0 {1.5 * ref_scale}
rref vref_src vref_reg 10k
xreg vdd vss vref_reg vddl_dll vddl_cnv reg12

* t0 and t32 as the line gives them, each through its sampler's buffer
vt0 t0_src 0 pulse(0 1.2 3n 50p 50p 3.075n 6.25n)
rt0 t0_src t0 50
vt32 t32_src 0 pulse(0 1.2 3n 50p 50p 3.075n 6.25n)
rt32 t32_src t32 50
vhold hold_src 0 {vdd}
rhold hold_src hold_n 50
vstart start_src 0 0
rstart start_src start 50
xs0 t0 vss q0 qb0 tapb0 vddl_dll vddl_dll vss tap_sample
xs32 t32 vss q32 qb32 tapb32 vddl_dll vddl_cnv vss tap_sample

* tapb0 and tapb32 carry the channel's stop-gate input and tap wire
xload0p tapb0_load tapb0 vddl_cnv vddl_cnv sky130_fd_pr__pfet_01v8_lvt W=0.42 L=0.48 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xload0n tapb0_load tapb0 vss vss sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xload32p tapb32_load tapb32 vddl_cnv vddl_cnv sky130_fd_pr__pfet_01v8_lvt W=0.42 L=0.48 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xload32n tapb32_load tapb32 vss vss sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
cw_tapb0 tapb0 vss 4f
cw_tapb32 tapb32 vss 4f

xpfd tapb0 tapb32 hold_n up dn vddl_dll vss pfd
xcp up dn vctrl start nbias vdd vss cp
xbias vdd vddl_dll vss nbias pbias bias_gen
xc1 vctrl vss sky130_fd_pr__cap_mim_m3_1 W=22 L=22 MF=2 m=2
cw_vctrl vctrl vss 30f
.ic v(vctrl)={vctrl_level}

.control
set num_threads=1
op
if v(temp_probe) < 0
  alterparam cold = 1
  reset
end
destroy all
setplot const
save vctrl up dn tapb0 tapb32 xcp.vidle xcp.pg
let phases = vector(5) * 15p - 30p
let rates = vector(5)
let k = 0
dowhile k < 5
  let start = 3n + phases[k]
  alter @vt32[pulse] = [ 0 1.2 $&start 50p 50p 3.075n 6.25n ]
  tran 5p 100n 0 10p
  meas tran v_early find v(vctrl) at=34.25n
  meas tran v_late find v(vctrl) at=96.75n
  let rates[k] = (v_late - v_early) / 10 * 1e6
  meas tran width_up trig v(up) val=0.6 rise=8 targ v(up) val=0.6 fall=8
  meas tran width_dn trig v(dn) val=0.6 rise=8 targ v(dn) val=0.6 fall=8
  let phase_ps = phases[k] * 1e12
  let rate_uv = rates[k]
  meas tran vctrl_start find v(vctrl) at=1n
  echo "phase_ps $&phase_ps rate_uv_per_cycle $&rate_uv width_up $&width_up width_dn $&width_dn vctrl $&vctrl_start"
  destroy all
  let k = k + 1
end
* zero-charge phase by interpolation between the sweep points that bracket it
let found = 0
let k = 0
dowhile k < 4
  if rates[k] * rates[k + 1] <= 0
    let zero_ps = (phases[k] - rates[k] * (phases[k + 1] - phases[k]) / (rates[k + 1] - rates[k])) * 1e12
    let found = 1
  end
  let k = k + 1
end
* outside the sweep, a straight line through the two end points nearest the zero
if found = 0
  let k = 0
  if rates[0] * (rates[1] - rates[0]) < 0
    let k = 3
  end
  let zero_ps = (phases[k] - rates[k] * (phases[k + 1] - phases[k]) / (rates[k + 1] - rates[k])) * 1e12
  echo "zero-charge phase outside the sweep, extrapolated from its end"
end
echo "zero_charge_phase_ps = $&zero_ps"
.endc
.end
