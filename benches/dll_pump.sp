pfd and pump step, fb early by 300 ps then late by 300 ps
.param vddl_level=1.2

vsup vdd 0 {vdd}
vgnd vss 0 0
vlow vddl_src 0 {vddl_level}
rlow vddl_src vddl 1
vref ref_src 0 pulse(0 {vddl_level} 1n 50p 50p 3.075n 6.25n)
rref ref_src ref 50
vfb fb_src 0 pulse(0 {vddl_level} 0.7n 50p 50p 3.075n 6.25n)
rfb fb_src fb 50
vhold hold_src 0 pwl(0 0 1.3n 0 1.35n {vdd})
rhold hold_src hold_n 50

xpfd ref fb hold_n up dn vddl vss pfd
xcp up dn nbias vctrl vbuf hold_n vdd vss cp
xota vctrl vbuf nbias vdd vss ota5t
xbias vdd vddl vss nbias pbias bias_gen
xc1 vctrl vss sky130_fd_pr__cap_mim_m3_1 W=22 L=22 MF=2 m=2
xc2 vbuf vss sky130_fd_pr__cap_mim_m3_1 W=15.8 L=15.8 MF=1 m=1
cw_vctrl vctrl vss 30f
.ic v(vctrl)=0.9

.control
set num_threads=1
save ref fb hold_n up dn vctrl vbuf nbias pbias
foreach start 0.7n 1.3n
  alter @vfb[pulse] = [ 0 1.2 $start 50p 50p 3.075n 6.25n ]
  tran 1p 80n 0 5p
  meas tran first_up when v(up)=0.6 rise=1
  meas tran first_dn when v(dn)=0.6 rise=1
  meas tran width_up trig v(up) val=0.6 rise=4 targ v(up) val=0.6 fall=4
  meas tran width_dn trig v(dn) val=0.6 rise=4 targ v(dn) val=0.6 fall=4
  meas tran v_early find v(vctrl) at=30n
  meas tran v_late find v(vctrl) at=80n
  meas tran vbuf_late find v(vbuf) at=80n
  meas tran nbias_v find v(nbias) at=80n
  let step_mv = (v_late - v_early) / 8 * 1000
  let offset_mv = (vbuf_late - v_late) * 1000
  echo "case $start first_up $&first_up first_dn $&first_dn width_up $&width_up width_dn $&width_dn step_mv $&step_mv vctrl $&v_late offset_mv $&offset_mv nbias $&nbias_v"
  destroy all
end
.endc
.end
