pump up and down currents against vctrl

vsup vdd_src 0 {vdd}
rpkg vdd_src vdd 0.5
vgnd vss 0 0
vref vref_src 0 {1.5 * ref_scale}
rref vref_src vref_reg 10k
xreg vdd vss vref_reg vddl_dll vddl_cnv reg12
xbias vdd vddl_dll vss nbias pbias bias_gen

* up and dn at the pfd's output levels, through kit inverters on vddl_dll
vup up_src 0 {vdd}
rup up_src up_in 50
vdn dn_src 0 0
rdn dn_src dn_in 50
xup_p up up_in vddl_dll vddl_dll sky130_fd_pr__pfet_01v8_lvt W=1.5 L=0.35 ad=0.435 as=0.435 pd=3.58 ps=3.58
xup_n up up_in vss vss sky130_fd_pr__nfet_01v8_lvt W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xdn_p dn dn_in vddl_dll vddl_dll sky130_fd_pr__pfet_01v8_lvt W=1.5 L=0.35 ad=0.435 as=0.435 pd=3.58 ps=3.58
xdn_n dn dn_in vss vss sky130_fd_pr__nfet_01v8_lvt W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
vstart start_src 0 0
rstart start_src start 50

* vctrl imposed, swept over the lock points of every corner (0.897 to 1.112 v) with some margin
vfix vctrl 0 1
xcp up dn vctrl start nbias vdd vss cp

.control
set num_threads=1
* dn alone gives the down current; up and dn together give up minus down
dc vfix 0.875 1.125 0.0125
let down = -i(vfix)
alter vup dc = 0
dc vfix 0.875 1.125 0.0125
let net = i(vfix)
let mismatch = 100 * net / dc1.down
let sweep = dc2.v(vctrl)
print sweep dc1.down net mismatch
let worst = vecmax(abs(mismatch))
let down_min_ua = vecmin(dc1.down) * 1e6
echo "up_down_mismatch_pct = $&worst"
echo "down_current_min_ua = $&down_min_ua"
.endc
.end
