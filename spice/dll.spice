.subckt dll clk_l hold_n start fb tapb0 vctrl vbuf t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 t16 t17 t18 t19 t20 t21 t22 t23 t24 t25 t26 t27 t28 t29 t30 t31 t32 vdd vddl vss

* line between its dummies
xd0 clk_l t0 vbuf vcp vddl vss delay_cell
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
xsb vbuf vcp vddl vss starve_bias

* the end dummy drives the input of one more stage, as every stage of the line does
xendn vss tend vss vss sky130_fd_pr__nfet_01v8_lvt W=2.5 L=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58
xendp vddl tend vddl vddl sky130_fd_pr__pfet_01v8_lvt W=3.5 L=0.35 ad=1.015 as=1.015 pd=7.58 ps=7.58

* sampler at t0, never clocked, as the channel puts one on every other tap
xs0 t0 vss q0 qb0 tapb0 vddl vddl vss tap_sample

* loop
xpfd tapb0 fb hold_n up dn vddl vss pfd
xcp up dn vctrl start nbias vdd vss cp
xota vctrl vbuf nbias vdd vss ota5t
xbias vdd vddl vss nbias pbias bias_gen
xc1 vctrl vss sky130_fd_pr__cap_mim_m3_1 W=22 L=22 MF=2 m=2

* wire estimates, about 0.1 fF per um of met1, dropped once the line is drawn
cw_vctrl vctrl vss 30f
cw_vcp vcp vss 30f
cw_vbuf vbuf vss 30f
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
cw_tend tend vss 2f

.ends dll
