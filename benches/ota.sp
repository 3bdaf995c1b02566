ota5t follower loop gain with its vbuf load
.param vctrl_level=0.92

vsup vdd 0 {vdd}
vgnd vss 0 0
vlow vddl_src 0 1.2
rlow vddl_src vddl 1
vin vctrl 0 dc {vctrl_level} ac 1
vup up 0 0
vdn dn 0 0
vstart start 0 0

xota vctrl vbuf nbias vdd vss ota5t
xbias vdd vddl vss nbias pbias bias_gen
xcp up dn vctrl vbuf start vdd vss cp
xidac vbuf vss sky130_fd_pr__cap_mim_m3_1 W=15.8 L=15.8 MF=1 m=1
cw_vbuf vbuf vss 20f

* the feedback is inside the cell, so the loop gain comes from the closed loop as T = H / (1 - H)
.control
set num_threads=1
save vctrl vbuf
ac dec 50 1k 10g
let loop = v(vbuf) / (v(vctrl) - v(vbuf))
let loop_db = db(loop)
let loop_phase = 180 / pi * cph(loop)
meas ac unity when loop_db=0 fall=1
meas ac phase_at find loop_phase at=unity
let unity_gain_mhz = unity / 1e6
let phase_margin_deg = 180 + phase_at
meas ac dc_gain_db find loop_db at=1k
echo "unity_gain_mhz = $&unity_gain_mhz"
echo "phase_margin_deg = $&phase_margin_deg"
echo "loop_gain_db = $&dc_gain_db"
.endc
.end
