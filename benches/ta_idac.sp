* idac4 vrep steps at trim codes 0, 8 and 15
.param vctrl_v=0.9

vsup vsup 0 {vdd}
rsup vsup vdd 1
vgnd vss 0 0
vc vctrl 0 {vctrl_v}

* vbuf stands in for the ota5t follower until it exists
vbf vbs 0 {vctrl_v}
rb0 vbs vbuf0 100
rb8 vbs vbuf8 100
rb15 vbs vbuf15 100

* static trim pins from 1.8 V logic through 50 ohm
vhi thi 0 {vdd}
rhi thi trim_hi 50
vlo tlo 0 0
rlo tlo trim_lo 50

x0 trim_lo trim_lo trim_lo trim_lo vctrl vrep0 vbuf0 vdd vss idac4
x8 trim_hi trim_lo trim_lo trim_lo vctrl vrep8 vbuf8 vdd vss idac4
x15 trim_hi trim_hi trim_hi trim_hi vctrl vrep15 vbuf15 vdd vss idac4

* replica starve gate on each vrep
xl0 vss vrep0 vss vss sky130_fd_pr__nfet_01v8 W=24 L=0.15 ad=6.96 as=6.96 pd=48.58 ps=48.58
xl8 vss vrep8 vss vss sky130_fd_pr__nfet_01v8 W=24 L=0.15 ad=6.96 as=6.96 pd=48.58 ps=48.58
xl15 vss vrep15 vss vss sky130_fd_pr__nfet_01v8 W=24 L=0.15 ad=6.96 as=6.96 pd=48.58 ps=48.58

.control
set num_threads=1
save vrep0 vrep8 vrep15 vbuf0 vbuf8 vbuf15 vdd
tran 1n 3u 0 10n
let d0 = v(vrep0) - v(vbuf0)
let d8 = v(vrep8) - v(vbuf8)
let d15 = v(vrep15) - v(vbuf15)
meas tran v0 avg d0 from=2.5u to=3u
meas tran v8 avg d8 from=2.5u to=3u
meas tran v15 avg d15 from=2.5u to=3u
let step_mv = 1000 * (v15 - v0) / 15
let code0_mv = 1000 * v0
let code8_mv = 1000 * v8
let code15_mv = 1000 * v15
let step8_mv = 1000 * (v8 - v0) / 8
echo "code0_mv = $&code0_mv"
echo "code8_mv = $&code8_mv"
echo "code15_mv = $&code15_mv"
echo "step_mv = $&step_mv"
echo "step8_mv = $&step8_mv"
.endc
.end
