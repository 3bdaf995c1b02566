ota5t follower loop gain with the load it drives in the DLL

.include benches/lock_points.spice

vsup vdd_src 0 {vdd}
rpkg vdd_src vdd 0.5
vgnd vss 0 0
vref vref_src 0 {1.5 * ref_scale}
rref vref_src vref_reg 10k
xreg vdd vss vref_reg vddl vddl_cnv reg12
vin vctrl 0 dc {vctrl_level} ac 1

xota vctrl vbuf nbias vdd vss ota5t
xbias vdd vddl vss nbias pbias bias_gen

* the line's 34 starve gates as the line leaves them between edges, alternate taps high and low
xsb vbuf vcp vddl vss starve_bias
xd0 vss t0 vbuf vcp vddl vss delay_cell
xd1 t0 t1 vbuf vcp vddl vss delay_cell
xd2 t1 t2 vbuf vcp vddl vss delay_cell
xd3 t2 t3 vbuf vcp vddl vss delay_cell
xd4 t3 t4 vbuf vcp vddl vss delay_cell
xd5 t4 t5 vbuf vcp vddl vss delay_cell
xd6 t5 t6 vbuf vcp vddl vss delay_cell
xd7 t6 t7 vbuf vcp vddl vss delay_cell
xd8 t7 t8 vbuf vcp vddl vss delay_cell
xd9 t8 t9 vbuf vcp vddl vss delay_cell
xd10 t9 t10 vbuf vcp vddl vss delay_cell
xd11 t10 t11 vbuf vcp vddl vss delay_cell
xd12 t11 t12 vbuf vcp vddl vss delay_cell
xd13 t12 t13 vbuf vcp vddl vss delay_cell
xd14 t13 t14 vbuf vcp vddl vss delay_cell
xd15 t14 t15 vbuf vcp vddl vss delay_cell
xd16 t15 t16 vbuf vcp vddl vss delay_cell
xd17 t16 t17 vbuf vcp vddl vss delay_cell
xd18 t17 t18 vbuf vcp vddl vss delay_cell
xd19 t18 t19 vbuf vcp vddl vss delay_cell
xd20 t19 t20 vbuf vcp vddl vss delay_cell
xd21 t20 t21 vbuf vcp vddl vss delay_cell
xd22 t21 t22 vbuf vcp vddl vss delay_cell
xd23 t22 t23 vbuf vcp vddl vss delay_cell
xd24 t23 t24 vbuf vcp vddl vss delay_cell
xd25 t24 t25 vbuf vcp vddl vss delay_cell
xd26 t25 t26 vbuf vcp vddl vss delay_cell
xd27 t26 t27 vbuf vcp vddl vss delay_cell
xd28 t27 t28 vbuf vcp vddl vss delay_cell
xd29 t28 t29 vbuf vcp vddl vss delay_cell
xd30 t29 t30 vbuf vcp vddl vss delay_cell
xd31 t30 t31 vbuf vcp vddl vss delay_cell
xd32 t31 t32 vbuf vcp vddl vss delay_cell
xd33 t32 tend vbuf vcp vddl vss delay_cell

* idac4's input and the wire, as in the lock deck
xidac vbuf vss sky130_fd_pr__cap_mim_m3_1 W=15.8 L=15.8 MF=1 m=1
cw_vbuf vbuf vss 30f
cw_vcp vcp vss 30f

* the feedback is inside the cell, so the loop gain comes from the closed loop as T = H / (1 - H)
.control
set num_threads=1
op
if v(temp_probe) < 0
  alterparam cold = 1
  reset
end
destroy all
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
