seam: line, samplers and edge_select, hits either side of two tap transitions

.param vddl_level={1.2 * ref_scale}
* vctrl for a 195.3 ps stage with these tap loads
.param vctrl_lock=0.9514
* rising wave at t0 in the first period; a hit at t(k) - aperture meets the decision point of sampler k
.param t_wave=0.9n stage=195.3p tclk=6.25n
.param aperture_even=297p aperture_odd=205p

vsup vdd 0 {vdd}
vgnd vss 0 0
vdll vdll_src 0 {vddl_level}
rdll vdll_src vddl_dll 1
vcnv vcnv_src 0 {vddl_level}
rcnv vcnv_src vddl_cnv 1
vc vctrl 0 {vctrl_lock}

* line with a dummy stage at each end
vclk clk_src 0 pulse(0 {vdd} 0.5n 50p 50p 3.075n {tclk})
rclk clk_src clk 50
xbuf clk clk_l clk_cnt vdd vddl_dll vss clk_buf
xcnt vss clk_cnt vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsb vctrl vcp vddl_dll vss starve_bias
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
cw_t0 t0 vss 2f
cw_t1 t1 vss 2f
cw_t2 t2 vss 2f
cw_t3 t3 vss 2f
cw_t4 t4 vss 2f
cw_t5 t5 vss 2f
cw_t6 t6 vss 2f
cw_t7 t7 vss 2f
cw_t8 t8 vss 2f
cw_t9 t9 vss 2f
cw_t10 t10 vss 2f
cw_t11 t11 vss 2f
cw_t12 t12 vss 2f
cw_t13 t13 vss 2f
cw_t14 t14 vss 2f
cw_t15 t15 vss 2f
cw_t16 t16 vss 2f
cw_t17 t17 vss 2f
cw_t18 t18 vss 2f
cw_t19 t19 vss 2f
cw_t20 t20 vss 2f
cw_t21 t21 vss 2f
cw_t22 t22 vss 2f
cw_t23 t23 vss 2f
cw_t24 t24 vss 2f
cw_t25 t25 vss 2f
cw_t26 t26 vss 2f
cw_t27 t27 vss 2f
cw_t28 t28 vss 2f
cw_t29 t29 vss 2f
cw_t30 t30 vss 2f
cw_t31 t31 vss 2f
cw_t32 t32 vss 2f

* samplers; odd taps swap their outputs so that q means the rising wave has passed
xs0 t0 vss qn0 qbn0 tapb0 vddl_dll vddl_cnv vss tap_sample
xs1 t1 sclk qbn1 qn1 tapb1 vddl_dll vddl_cnv vss tap_sample
xs2 t2 sclk qn2 qbn2 tapb2 vddl_dll vddl_cnv vss tap_sample
xs3 t3 sclk qbn3 qn3 tapb3 vddl_dll vddl_cnv vss tap_sample
xs4 t4 sclk qn4 qbn4 tapb4 vddl_dll vddl_cnv vss tap_sample
xs5 t5 sclk qbn5 qn5 tapb5 vddl_dll vddl_cnv vss tap_sample
xs6 t6 sclk qn6 qbn6 tapb6 vddl_dll vddl_cnv vss tap_sample
xs7 t7 sclk qbn7 qn7 tapb7 vddl_dll vddl_cnv vss tap_sample
xs8 t8 sclk qn8 qbn8 tapb8 vddl_dll vddl_cnv vss tap_sample
xs9 t9 sclk qbn9 qn9 tapb9 vddl_dll vddl_cnv vss tap_sample
xs10 t10 sclk qn10 qbn10 tapb10 vddl_dll vddl_cnv vss tap_sample
xs11 t11 sclk qbn11 qn11 tapb11 vddl_dll vddl_cnv vss tap_sample
xs12 t12 sclk qn12 qbn12 tapb12 vddl_dll vddl_cnv vss tap_sample
xs13 t13 sclk qbn13 qn13 tapb13 vddl_dll vddl_cnv vss tap_sample
xs14 t14 sclk qn14 qbn14 tapb14 vddl_dll vddl_cnv vss tap_sample
xs15 t15 sclk qbn15 qn15 tapb15 vddl_dll vddl_cnv vss tap_sample
xs16 t16 sclk qn16 qbn16 tapb16 vddl_dll vddl_cnv vss tap_sample
xs17 t17 sclk qbn17 qn17 tapb17 vddl_dll vddl_cnv vss tap_sample
xs18 t18 sclk qn18 qbn18 tapb18 vddl_dll vddl_cnv vss tap_sample
xs19 t19 sclk qbn19 qn19 tapb19 vddl_dll vddl_cnv vss tap_sample
xs20 t20 sclk qn20 qbn20 tapb20 vddl_dll vddl_cnv vss tap_sample
xs21 t21 sclk qbn21 qn21 tapb21 vddl_dll vddl_cnv vss tap_sample
xs22 t22 sclk qn22 qbn22 tapb22 vddl_dll vddl_cnv vss tap_sample
xs23 t23 sclk qbn23 qn23 tapb23 vddl_dll vddl_cnv vss tap_sample
xs24 t24 sclk qn24 qbn24 tapb24 vddl_dll vddl_cnv vss tap_sample
xs25 t25 sclk qbn25 qn25 tapb25 vddl_dll vddl_cnv vss tap_sample
xs26 t26 sclk qn26 qbn26 tapb26 vddl_dll vddl_cnv vss tap_sample
xs27 t27 sclk qbn27 qn27 tapb27 vddl_dll vddl_cnv vss tap_sample
xs28 t28 sclk qn28 qbn28 tapb28 vddl_dll vddl_cnv vss tap_sample
xs29 t29 sclk qbn29 qn29 tapb29 vddl_dll vddl_cnv vss tap_sample
xs30 t30 sclk qn30 qbn30 tapb30 vddl_dll vddl_cnv vss tap_sample
xs31 t31 sclk qbn31 qn31 tapb31 vddl_dll vddl_cnv vss tap_sample
xs32 t32 sclk qn32 qbn32 tapb32 vddl_dll vddl_cnv vss tap_sample
* pfd inputs on tapb0 and tapb32
xpfdp0 pfd0 tapb0 vddl_dll vddl_dll sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpfdn0 pfd0 tapb0 vss vss sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
cw_pfd0 pfd0 vss 2f
xpfdp32 pfd32 tapb32 vddl_dll vddl_dll sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpfdn32 pfd32 tapb32 vss vss sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
cw_pfd32 pfd32 vss 2f

* hits through 50 ohm with 50 ps edges
vhit hit_src 0 pwl(
+ 0 0 {t_wave + 1*tclk + 17*stage - aperture_odd + -97p} 0 {t_wave + 1*tclk + 17*stage - aperture_odd + -97p + 50p} {vdd} {t_wave + 1*tclk + 17*stage - aperture_odd + -97p + 3050p} {vdd}
+ {t_wave + 1*tclk + 17*stage - aperture_odd + -97p + 3100p} 0 {t_wave + 3*tclk + 10*stage - aperture_even + -10p} 0 {t_wave + 3*tclk + 10*stage - aperture_even + -10p + 50p} {vdd} {t_wave + 3*tclk + 10*stage - aperture_even + -10p + 3050p} {vdd}
+ {t_wave + 3*tclk + 10*stage - aperture_even + -10p + 3100p} 0 {t_wave + 4*tclk + 27*stage - aperture_odd + -10p} 0 {t_wave + 4*tclk + 27*stage - aperture_odd + -10p + 50p} {vdd} {t_wave + 4*tclk + 27*stage - aperture_odd + -10p + 3050p} {vdd}
+ {t_wave + 4*tclk + 27*stage - aperture_odd + -10p + 3100p} 0 {t_wave + 6*tclk + 10*stage - aperture_even + -3p} 0 {t_wave + 6*tclk + 10*stage - aperture_even + -3p + 50p} {vdd} {t_wave + 6*tclk + 10*stage - aperture_even + -3p + 3050p} {vdd}
+ {t_wave + 6*tclk + 10*stage - aperture_even + -3p + 3100p} 0 {t_wave + 7*tclk + 27*stage - aperture_odd + -3p} 0 {t_wave + 7*tclk + 27*stage - aperture_odd + -3p + 50p} {vdd} {t_wave + 7*tclk + 27*stage - aperture_odd + -3p + 3050p} {vdd}
+ {t_wave + 7*tclk + 27*stage - aperture_odd + -3p + 3100p} 0 {t_wave + 9*tclk + 10*stage - aperture_even + 0p} 0 {t_wave + 9*tclk + 10*stage - aperture_even + 0p + 50p} {vdd} {t_wave + 9*tclk + 10*stage - aperture_even + 0p + 3050p} {vdd}
+ {t_wave + 9*tclk + 10*stage - aperture_even + 0p + 3100p} 0 {t_wave + 10*tclk + 27*stage - aperture_odd + 0p} 0 {t_wave + 10*tclk + 27*stage - aperture_odd + 0p + 50p} {vdd} {t_wave + 10*tclk + 27*stage - aperture_odd + 0p + 3050p} {vdd}
+ {t_wave + 10*tclk + 27*stage - aperture_odd + 0p + 3100p} 0 {t_wave + 12*tclk + 10*stage - aperture_even + 3p} 0 {t_wave + 12*tclk + 10*stage - aperture_even + 3p + 50p} {vdd} {t_wave + 12*tclk + 10*stage - aperture_even + 3p + 3050p} {vdd}
+ {t_wave + 12*tclk + 10*stage - aperture_even + 3p + 3100p} 0 {t_wave + 13*tclk + 27*stage - aperture_odd + 3p} 0 {t_wave + 13*tclk + 27*stage - aperture_odd + 3p + 50p} {vdd} {t_wave + 13*tclk + 27*stage - aperture_odd + 3p + 3050p} {vdd}
+ {t_wave + 13*tclk + 27*stage - aperture_odd + 3p + 3100p} 0 {t_wave + 15*tclk + 10*stage - aperture_even + 10p} 0 {t_wave + 15*tclk + 10*stage - aperture_even + 10p + 50p} {vdd} {t_wave + 15*tclk + 10*stage - aperture_even + 10p + 3050p} {vdd}
+ {t_wave + 15*tclk + 10*stage - aperture_even + 10p + 3100p} 0 {t_wave + 16*tclk + 27*stage - aperture_odd + 10p} 0 {t_wave + 16*tclk + 27*stage - aperture_odd + 10p + 50p} {vdd} {t_wave + 16*tclk + 27*stage - aperture_odd + 10p + 3050p} {vdd}
+ {t_wave + 16*tclk + 27*stage - aperture_odd + 10p + 3100p} 0 {112.88n} 0 {112.88n + 50p} {vdd} {112.88n + 3550p} {vdd}
+ {112.88n + 3600p} 0 {t_wave + 19*tclk + 7*stage - aperture_odd + -97p} 0 {t_wave + 19*tclk + 7*stage - aperture_odd + -97p + 50p} {vdd} {t_wave + 19*tclk + 7*stage - aperture_odd + -97p + 3050p} {vdd}
+ {t_wave + 19*tclk + 7*stage - aperture_odd + -97p + 3100p} 0
+ )
rhit hit_src hit 50
xhb hit hit_l vdd vddl_cnv vss hit_buf
* rearm 7.4 ns after each accepted hit, through a driver as in ta_ctrl
vrearm rearm_src 0 pwl(
+ 0 {vddl_level}
+ {t_wave + 1*tclk + 17*stage - aperture_odd + -97p + 7.4n} {vddl_level} {t_wave + 1*tclk + 17*stage - aperture_odd + -97p + 7.45n} 0 {t_wave + 1*tclk + 17*stage - aperture_odd + -97p + 8.4n} 0 {t_wave + 1*tclk + 17*stage - aperture_odd + -97p + 8.45n} {vddl_level}
+ {t_wave + 3*tclk + 10*stage - aperture_even + -10p + 7.4n} {vddl_level} {t_wave + 3*tclk + 10*stage - aperture_even + -10p + 7.45n} 0 {t_wave + 3*tclk + 10*stage - aperture_even + -10p + 8.4n} 0 {t_wave + 3*tclk + 10*stage - aperture_even + -10p + 8.45n} {vddl_level}
+ {t_wave + 4*tclk + 27*stage - aperture_odd + -10p + 7.4n} {vddl_level} {t_wave + 4*tclk + 27*stage - aperture_odd + -10p + 7.45n} 0 {t_wave + 4*tclk + 27*stage - aperture_odd + -10p + 8.4n} 0 {t_wave + 4*tclk + 27*stage - aperture_odd + -10p + 8.45n} {vddl_level}
+ {t_wave + 6*tclk + 10*stage - aperture_even + -3p + 7.4n} {vddl_level} {t_wave + 6*tclk + 10*stage - aperture_even + -3p + 7.45n} 0 {t_wave + 6*tclk + 10*stage - aperture_even + -3p + 8.4n} 0 {t_wave + 6*tclk + 10*stage - aperture_even + -3p + 8.45n} {vddl_level}
+ {t_wave + 7*tclk + 27*stage - aperture_odd + -3p + 7.4n} {vddl_level} {t_wave + 7*tclk + 27*stage - aperture_odd + -3p + 7.45n} 0 {t_wave + 7*tclk + 27*stage - aperture_odd + -3p + 8.4n} 0 {t_wave + 7*tclk + 27*stage - aperture_odd + -3p + 8.45n} {vddl_level}
+ {t_wave + 9*tclk + 10*stage - aperture_even + 0p + 7.4n} {vddl_level} {t_wave + 9*tclk + 10*stage - aperture_even + 0p + 7.45n} 0 {t_wave + 9*tclk + 10*stage - aperture_even + 0p + 8.4n} 0 {t_wave + 9*tclk + 10*stage - aperture_even + 0p + 8.45n} {vddl_level}
+ {t_wave + 10*tclk + 27*stage - aperture_odd + 0p + 7.4n} {vddl_level} {t_wave + 10*tclk + 27*stage - aperture_odd + 0p + 7.45n} 0 {t_wave + 10*tclk + 27*stage - aperture_odd + 0p + 8.4n} 0 {t_wave + 10*tclk + 27*stage - aperture_odd + 0p + 8.45n} {vddl_level}
+ {t_wave + 12*tclk + 10*stage - aperture_even + 3p + 7.4n} {vddl_level} {t_wave + 12*tclk + 10*stage - aperture_even + 3p + 7.45n} 0 {t_wave + 12*tclk + 10*stage - aperture_even + 3p + 8.4n} 0 {t_wave + 12*tclk + 10*stage - aperture_even + 3p + 8.45n} {vddl_level}
+ {t_wave + 13*tclk + 27*stage - aperture_odd + 3p + 7.4n} {vddl_level} {t_wave + 13*tclk + 27*stage - aperture_odd + 3p + 7.45n} 0 {t_wave + 13*tclk + 27*stage - aperture_odd + 3p + 8.4n} 0 {t_wave + 13*tclk + 27*stage - aperture_odd + 3p + 8.45n} {vddl_level}
+ {t_wave + 15*tclk + 10*stage - aperture_even + 10p + 7.4n} {vddl_level} {t_wave + 15*tclk + 10*stage - aperture_even + 10p + 7.45n} 0 {t_wave + 15*tclk + 10*stage - aperture_even + 10p + 8.4n} 0 {t_wave + 15*tclk + 10*stage - aperture_even + 10p + 8.45n} {vddl_level}
+ {t_wave + 16*tclk + 27*stage - aperture_odd + 10p + 7.4n} {vddl_level} {t_wave + 16*tclk + 27*stage - aperture_odd + 10p + 7.45n} 0 {t_wave + 16*tclk + 27*stage - aperture_odd + 10p + 8.4n} 0 {t_wave + 16*tclk + 27*stage - aperture_odd + 10p + 8.45n} {vddl_level}
+ {t_wave + 19*tclk + 7*stage - aperture_odd + -97p + 7.4n} {vddl_level} {t_wave + 19*tclk + 7*stage - aperture_odd + -97p + 7.45n} 0 {t_wave + 19*tclk + 7*stage - aperture_odd + -97p + 8.4n} 0 {t_wave + 19*tclk + 7*stage - aperture_odd + -97p + 8.45n} {vddl_level}
+ )
rrearm rearm_src rearm_in 50
xrp rearm rearm_in vddl_cnv vddl_cnv sky130_fd_pr__pfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xrn rearm rearm_in vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* clear from the logic while in reset, through a kit inverter pair
vclear clear_src 0 pwl(0 {vdd} 3n {vdd} 3.05n 0)
rclear clear_src clear_in 50
xcp1 clear_m clear_in vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcn1 clear_m clear_in vss vss sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xcp2 clear clear_m vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcn2 clear clear_m vss vss sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

xes qn1 qn2 qn3 qn4 qn5 qn6 qn7 qn8 qn9 qn10 qn11 qn12 qn13 qn14 qn15 qn16 qn17 qn18 qn19 qn20 qn21 qn22 qn23 qn24 qn25 qn26 qn27 qn28 qn29 qn30 qn31 qn32 qbn1 qbn2 qbn3 qbn4 qbn5 qbn6 qbn7 qbn8 qbn9 qbn10 qbn11 qbn12 qbn13 qbn14 qbn15 qbn16 qbn17 qbn18 qbn19 qbn20 qbn21 qbn22 qbn23 qbn24 qbn25 qbn26 qbn27 qbn28 qbn29 qbn30 qbn31 qbn32 tapb1 tapb2 tapb3 tapb4 tapb5 tapb6 tapb7 tapb8 tapb9 tapb10 tapb11 tapb12 tapb13 tapb14 tapb15 tapb16 tapb17 tapb18 tapb19 tapb20 tapb21 tapb22 tapb23 tapb24 tapb25 tapb26 tapb27 tapb28 tapb29 tapb30 tapb31 tapb32 hit_l rearm clear sclk start stop flag1 flag2 flag3 flag4 flag5 flag6 flag7 flag8 flag9 flag10 flag11 flag12 flag13 flag14 flag15 flag16 flag17 flag18 flag19 flag20 flag21 flag22 flag23 flag24 flag25 flag26 flag27 flag28 flag29 flag30 flag31 flag32 busy vddl_cnv vss edge_select
* sclk also clocks the range counter's hit samplers, 16 gates of 0.84 um
xgcn vss sclk vss vss sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 m=8 ad=0.24 as=0.24 pd=2.26 ps=2.26
xgcp vddl_cnv sclk vddl_cnv vddl_cnv sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 m=8 ad=0.24 as=0.24 pd=2.26 ps=2.26
cw_sclk sclk vss 30f
* start cells of the time amplifier
xlstartp start_ta start vddl_cnv vddl_cnv sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xlstartn start_ta start vss vss sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
cw_start_ta start_ta vss 2f
cw_start start vss 10f
xlstopp stop_ta stop vddl_cnv vddl_cnv sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xlstopn stop_ta stop vss vss sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
cw_stop_ta stop_ta vss 2f
cw_stop stop vss 10f
* each flag drives a level_up; its input devices stand in for it
.subckt level_up_in in vddl vss
xp vddl in vddl vddl sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xn vss in vss vss sky130_fd_pr__nfet_01v8 W=1.06 L=0.15 ad=0.31 as=0.31 pd=2.7 ps=2.7
.ends
xup1 flag1 vddl_cnv vss level_up_in
xup2 flag2 vddl_cnv vss level_up_in
xup3 flag3 vddl_cnv vss level_up_in
xup4 flag4 vddl_cnv vss level_up_in
xup5 flag5 vddl_cnv vss level_up_in
xup6 flag6 vddl_cnv vss level_up_in
xup7 flag7 vddl_cnv vss level_up_in
xup8 flag8 vddl_cnv vss level_up_in
xup9 flag9 vddl_cnv vss level_up_in
xup10 flag10 vddl_cnv vss level_up_in
xup11 flag11 vddl_cnv vss level_up_in
xup12 flag12 vddl_cnv vss level_up_in
xup13 flag13 vddl_cnv vss level_up_in
xup14 flag14 vddl_cnv vss level_up_in
xup15 flag15 vddl_cnv vss level_up_in
xup16 flag16 vddl_cnv vss level_up_in
xup17 flag17 vddl_cnv vss level_up_in
xup18 flag18 vddl_cnv vss level_up_in
xup19 flag19 vddl_cnv vss level_up_in
xup20 flag20 vddl_cnv vss level_up_in
xup21 flag21 vddl_cnv vss level_up_in
xup22 flag22 vddl_cnv vss level_up_in
xup23 flag23 vddl_cnv vss level_up_in
xup24 flag24 vddl_cnv vss level_up_in
xup25 flag25 vddl_cnv vss level_up_in
xup26 flag26 vddl_cnv vss level_up_in
xup27 flag27 vddl_cnv vss level_up_in
xup28 flag28 vddl_cnv vss level_up_in
xup29 flag29 vddl_cnv vss level_up_in
xup30 flag30 vddl_cnv vss level_up_in
xup31 flag31 vddl_cnv vss level_up_in
xup32 flag32 vddl_cnv vss level_up_in
xupb busy busy_h vdd vddl_cnv vss level_up
cw_busy_h busy_h vss 5f

.control
set num_threads=1
option klu
save hit start stop sclk t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 t16 t17 t18 t19 t20 t21 t22 t23 t24 t25 t26 t27 t28 t29 t30 t31 t32 flag1 flag2 flag3 flag4 flag5 flag6 flag7 flag8 flag9 flag10 flag11 flag12 flag13 flag14 flag15 flag16 flag17 flag18 flag19 flag20 flag21 flag22 flag23 flag24 flag25 flag26 flag27 flag28 flag29 flag30 flag31 flag32
tran 1p 128.32n 0 20p

* line check
meas tran tw when v(t0)=0.6 rise=1
meas tran stage_sum trig v(t0) val=0.6 rise=2 targ v(t32) val=0.6 rise=2
let stage_ps = stage_sum / 32 * 1e12
let wave_shift_ps = (tw - 0.9n) * 1e12
echo "stage_ps = $&stage_ps"
echo "wave_shift_ps = $&wave_shift_ps"

* plan of each hit: tap, offset from the seam plus 1000 (compose reads a minus sign as a subtraction), accepted
compose plan_tap values 17 10 27 10 27 10 27 10 27 10 27 0 7
compose plan_off values 903 990 990 997 997 1000 1000 1003 1003 1010 1010 1000 903
compose plan_take values 1 1 1 1 1 1 1 1 1 1 1 0 1
let single = 0
let shift_max = 0
let starts = 0
let ignored = 0
let sum_err = 0
let n_err = 0
let err_max = -1
let err_min = 1
let even_max = -1
let even_min = 1
let odd_max = -1
let odd_min = 1
foreach i 0 1 2 3 4 5 6 7 8 9 10 11 12
  let r = $i + 1
  let take = plan_take[$i]
  let off = plan_off[$i] - 1000
  let tp = plan_tap[$i]
  meas tran th when v(hit)=0.9 rise=$&r
  let t_to = th + 7n
  let tstart = 0
  let tstop = 0
  meas tran tstart when v(start)=0.6 rise=1 from=$&th to=$&t_to
  meas tran tstop when v(stop)=0.6 rise=1 from=$&th to=$&t_to
  if tstart > 0
    let starts = starts + 1
  end
  if take = 0
    if tstart = 0
      let ignored = ignored + 1
    end
    echo "hit $&r: across the release, start at $&tstart (0 if ignored)"
  else
    let t_read = th + 7n
    let count = 0
    let j = 0
    foreach k 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28 29 30 31 32
      meas tran level find v(flag$k) at=$&t_read
      if level > 0.6
        let count = count + 1
        let j = $k
      end
    end
    if count = 1 and tstop > 0 and tstart > 0
      let single = single + 1
      let s = j + 2
      if s > 32
        let s = s - 32
      end
      set sn = "$&s"
      if s % 2 = 0
        meas tran t_tap when v(t$sn)=0.6 rise=1 from=$&th
      else
        meas tran t_tap when v(t$sn)=0.6 fall=1 from=$&th
      end
      let t_early = th - 6.25n
      if s % 2 = 0
        meas tran t_prev when v(t$sn)=0.6 rise=1 from=$&t_early
      else
        meas tran t_prev when v(t$sn)=0.6 fall=1 from=$&t_early
      end
      let shift = (t_tap - t_prev - 6.25n) * 1e12
      let shift_max = max(shift_max, abs(shift))
      let residue = (tstop - tstart) * 1e12
      let err = residue - (t_tap - th) * 1e12
      let latency = (tstop - t_tap) * 1e12
      let sum_err = sum_err + err
      let n_err = n_err + 1
      if n_err = 1
        let err_max = err
        let err_min = err
      end
      let err_max = max(err_max, err)
      let err_min = min(err_min, err)
      if s % 2 = 0
        if even_max < 0
          let even_max = latency
          let even_min = latency
        end
        let even_max = max(even_max, latency)
        let even_min = min(even_min, latency)
      else
        if odd_max < 0
          let odd_max = latency
          let odd_min = latency
        end
        let odd_max = max(odd_max, latency)
        let odd_min = min(odd_min, latency)
      end
      echo "hit $&r: tap $&tp $&off ps, flag $&j, residue $&residue ps, error $&err ps, stop latency $&latency ps from t$sn, line shift $&shift ps"
    else
      echo "hit $&r: tap $&tp $&off ps, $&count flags, start $&tstart stop $&tstop"
    end
  end
end

let mean_err = sum_err / max(n_err, 1)
let residue_error_ps = max(err_max - mean_err, mean_err - err_min)
let seam_skew_ps = max(abs(even_max - odd_min), abs(odd_max - even_min))
echo "residue_offset_ps = $&mean_err"
echo "residue_error_ps = $&residue_error_ps"
echo "stop_latency_even_ps = $&even_min $&even_max"
echo "stop_latency_odd_ps = $&odd_min $&odd_max"
echo "seam_skew_ps = $&seam_skew_ps"
echo "line_shift_ps = $&shift_max"
echo "single_flag_hits = $&single"
echo "accepted_hits = $&starts"
echo "ignored_hits = $&ignored"
.endc
.end
