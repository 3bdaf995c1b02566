* ta_core gain from two residue widths
.param vddl_v=1.2
.param vrep_v=0.92
.param tw1=200p
.param tw2=400p
.param th1=2n
.param th2=17n

* supplies
vsup vsup 0 {vddl_v}
rsup vsup vddl 1
vhigh vhigh 0 {vdd}
rhigh vhigh vdd 1
vgnd vss 0 0

* vrep at the line's lock vctrl, behind a source impedance like the trim's, and the replica starve bias
vrs vrep_s 0 {vrep_v}
rrep vrep_s vrep 10k
xcrep vrep vss sky130_fd_pr__cap_mim_m3_1 W=20 L=20 MF=1 m=1
xsb vrep vcp_rep vddl vss starve_bias

* residue pulses through 50 ohm and a kit inverter pair
vres rsrc 0 pwl(0 0 {th1} 0 {th1+50p} {vddl_v} {th1+tw1} {vddl_v} {th1+tw1+50p} 0
+ {th2} 0 {th2+50p} {vddl_v} {th2+tw2} {vddl_v} {th2+tw2+50p} 0)
rres rsrc rin 50
xp1 resb rin vddl vddl sky130_fd_pr__pfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xn1 resb rin vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xp2 res resb vddl vddl sky130_fd_pr__pfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xn2 res resb vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

xdut res vrep vcp_rep f23 f22 f21 f20 f19 f18 f17 f16 f15 f14 f13 f12 f11 f10 f9 f8 f7 f6 f5 f4 f3 f2 f1 f0
+ done rearm vddl vss ta_core

* fine and done each feed one level shifter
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

* rearm clears 32 tap_sense and first_edge, about 100 fF of gates
xlr vss rearm vss vss sky130_fd_pr__nfet_01v8 W=10 L=1 ad=2.9 as=2.9 pd=20.58 ps=20.58

.control
set num_threads=1
save vddl res done rearm xdut.en xdut.ta xdut.tb xdut.l3 xdut.l13 f0 f1 f2 f3 f4 f5 f6 f7 f8 f9 f10 f11 f12 f13 f14 f15 f16 f17 f18 f19 f20 f21 f22 f23
tran 1p 30n 0 5p
let vh = 0.5 * v(vddl)[0]

* the cell must come out of the operating point idle
let idle_ok = (v(done)[0] lt vh) * (v(rearm)[0] lt vh) * (v(xdut.en)[0] gt vh)

* residue widths as the core sees them
meas tran ra when v(res)=vh rise=1
meas tran fa when v(res)=vh fall=1
meas tran rb when v(res)=vh rise=2
meas tran fb when v(res)=vh fall=2
let wa = fa - ra
let wb = fb - rb

* hit to done, and the rearm pulse
meas tran da when v(done)=vh rise=1
meas tran db when v(done)=vh rise=2
meas tran rra when v(rearm)=vh rise=1
meas tran rrf when v(rearm)=vh fall=1

* loop half period from the first ring
meas tran tr1 when v(xdut.ta)=vh rise=1 from=$&ra
meas tran tr2 when v(xdut.ta)=vh rise=2 from=$&ra
let half_ps = 1e12 * (tr2 - tr1) / 2

* en is high while idle, so each conversion starts with one fall and then carries eight pulses
let ena = 0
let enb = 0
let gap = 1
let k = 1
while k le 8
  let kf = k + 1
  meas tran eru when v(xdut.en)=vh rise=$&k from=$&ra
  meas tran efu when v(xdut.en)=vh fall=$&kf from=$&ra
  let ena = ena + efu - eru
  if k gt 1
    let gap = (gap lt (eru - efp)) * gap + (gap ge (eru - efp)) * (eru - efp)
  end
  let efp = efu
  let k = k + 1
end
let k = 1
while k le 8
  let kf = k + 1
  meas tran erv when v(xdut.en)=vh rise=$&k from=$&rb
  meas tran efv when v(xdut.en)=vh fall=$&kf from=$&rb
  let enb = enb + efv - erv
  if k gt 1
    let gap = (gap lt (erv - efp)) * gap + (gap ge (erv - efp)) * (erv - efp)
  end
  let efp = efv
  let k = k + 1
end

* enable pulses between the hit and done, which must be exactly eight
let hi = v(xdut.en) gt vh
let npt = length(hi)
let up = hi[1,npt-1] gt hi[0,npt-2]
let tm = time[1,npt-1]
let npa = mean(up * (tm gt ra) * (tm lt da)) * (npt - 1)
let npb = mean(up * (tm gt rb) * (tm lt db)) * (npt - 1)

* thermometer half a ns after done
let ta = da + 0.5n
let tb = db + 0.5n
let na = 0
let nb = 0
let bubbles = 0
let pa = 1
let pb = 1
let k = 0
while k le 23
  meas tran fva find v(f$&k) at=$&ta
  meas tran fvb find v(f$&k) at=$&tb
  let ba = fva gt vh
  let bb = fvb gt vh
  let na = na + ba
  let nb = nb + bb
  let bubbles = bubbles + (ba gt pa) + (bb gt pb)
  let pa = ba
  let pb = bb
  let k = k + 1
end

* replica stage delay from the enabled time between stages 3 and 13
let ent = integ(v(xdut.en) / v(vddl))
meas tran t3 when v(xdut.l3)=vh fall=1 from=$&rb
meas tran t13 when v(xdut.l13)=vh fall=1 from=$&rb
meas tran a3 find ent at=$&t3
meas tran a13 find ent at=$&t13

let gain = (enb - ena) / (wb - wa)
let dna = da - ra
let dnb = db - rb
let done_ns = 1e9 * ((dna gt dnb) * dna + (dna le dnb) * dnb)
let width_1_ps = 1e12 * wa
let width_2_ps = 1e12 * wb
let enable_1_ps = 1e12 * ena
let enable_2_ps = 1e12 * enb
let gap_ps = 1e12 * gap
let rearm_delay_ns = 1e9 * (rra - da)
let rearm_width_ns = 1e9 * (rrf - rra)
let stage_ps = 1e12 * (a13 - a3) / 10
echo "gain = $&gain"
echo "fine_count_1 = $&na"
echo "fine_count_2 = $&nb"
echo "bubbles = $&bubbles"
echo "pulses_1 = $&npa"
echo "pulses_2 = $&npb"
echo "idle_at_start = $&idle_ok"
echo "done_ns = $&done_ns"
echo "half_period_ps = $&half_ps"
echo "gap_ps = $&gap_ps"
echo "width_1_ps = $&width_1_ps"
echo "width_2_ps = $&width_2_ps"
echo "enable_1_ps = $&enable_1_ps"
echo "enable_2_ps = $&enable_2_ps"
echo "rearm_delay_ns = $&rearm_delay_ns"
echo "rearm_width_ns = $&rearm_width_ns"
echo "stage_ps = $&stage_ps"
.endc
.end
