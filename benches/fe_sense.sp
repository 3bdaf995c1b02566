front end: 32 taps from sources, hit_buf, tap_sense x32 and first_edge, four hits
vdd vdd 0 {vdd}
vl vl_s 0 1.2
rl vl_s vddl 1
vhit hit_s 0 pwl(0 0 9.2445n 0 9.2945n {vdd} 12.2695n {vdd} 12.3195n 0 23.2788n 0 23.3287n {vdd} 26.3038n {vdd} 26.3538n 0 39.7150n 0 39.7650n {vdd} 42.7400n {vdd} 42.7900n 0 50.0727n 0 50.1227n {vdd} 53.0977n {vdd} 53.1477n 0)
rhit hit_s hit 50
xbuf hit hit_l vdd vddl 0 hit_buf
vrearm rearm_s 0 pwl(0 1.2 0.3n 1.2 0.35n 0 18.7695n 0 18.8195n 1.2 20.7695n 1.2 20.8195n 0 32.8038n 0 32.8538n 1.2 34.8038n 1.2 34.8538n 0 49.2400n 0 49.2900n 1.2 51.2400n 1.2 51.2900n 0 59.5977n 0 59.6477n 1.2 61.5977n 1.2 61.6477n 0)
rrearm rearm_s rearm 50
vt1 t1_s 0 pulse(1.2 0 1.14531n 100p 100p 3.025n 6.25n)
rt1 t1_s t1 50
xs1 t1 hit_l freeze rearm vddl fired[1] vddl 0 tap_sense
cw1 fired[1] 0 8f
vt2 t2_s 0 pulse(0 1.2 1.34062n 100p 100p 3.025n 6.25n)
rt2 t2_s t2 50
xs2 t2 hit_l freeze rearm 0 fired[2] vddl 0 tap_sense
cw2 fired[2] 0 8f
vt3 t3_s 0 pulse(1.2 0 1.53594n 100p 100p 3.025n 6.25n)
rt3 t3_s t3 50
xs3 t3 hit_l freeze rearm vddl fired[3] vddl 0 tap_sense
cw3 fired[3] 0 8f
vt4 t4_s 0 pulse(0 1.2 1.73125n 100p 100p 3.025n 6.25n)
rt4 t4_s t4 50
xs4 t4 hit_l freeze rearm 0 fired[4] vddl 0 tap_sense
cw4 fired[4] 0 8f
vt5 t5_s 0 pulse(1.2 0 1.92656n 100p 100p 3.025n 6.25n)
rt5 t5_s t5 50
xs5 t5 hit_l freeze rearm vddl fired[5] vddl 0 tap_sense
cw5 fired[5] 0 8f
vt6 t6_s 0 pulse(0 1.2 2.12188n 100p 100p 3.025n 6.25n)
rt6 t6_s t6 50
xs6 t6 hit_l freeze rearm 0 fired[6] vddl 0 tap_sense
cw6 fired[6] 0 8f
vt7 t7_s 0 pulse(1.2 0 2.31719n 100p 100p 3.025n 6.25n)
rt7 t7_s t7 50
xs7 t7 hit_l freeze rearm vddl fired[7] vddl 0 tap_sense
cw7 fired[7] 0 8f
vt8 t8_s 0 pulse(0 1.2 2.51250n 100p 100p 3.025n 6.25n)
rt8 t8_s t8 50
xs8 t8 hit_l freeze rearm 0 fired[8] vddl 0 tap_sense
cw8 fired[8] 0 8f
vt9 t9_s 0 pulse(1.2 0 2.70781n 100p 100p 3.025n 6.25n)
rt9 t9_s t9 50
xs9 t9 hit_l freeze rearm vddl fired[9] vddl 0 tap_sense
cw9 fired[9] 0 8f
vt10 t10_s 0 pulse(0 1.2 2.90313n 100p 100p 3.025n 6.25n)
rt10 t10_s t10 50
xs10 t10 hit_l freeze rearm 0 fired[10] vddl 0 tap_sense
cw10 fired[10] 0 8f
vt11 t11_s 0 pulse(1.2 0 3.09844n 100p 100p 3.025n 6.25n)
rt11 t11_s t11 50
xs11 t11 hit_l freeze rearm vddl fired[11] vddl 0 tap_sense
cw11 fired[11] 0 8f
vt12 t12_s 0 pulse(0 1.2 3.29375n 100p 100p 3.025n 6.25n)
rt12 t12_s t12 50
xs12 t12 hit_l freeze rearm 0 fired[12] vddl 0 tap_sense
cw12 fired[12] 0 8f
vt13 t13_s 0 pulse(1.2 0 3.48906n 100p 100p 3.025n 6.25n)
rt13 t13_s t13 50
xs13 t13 hit_l freeze rearm vddl fired[13] vddl 0 tap_sense
cw13 fired[13] 0 8f
vt14 t14_s 0 pulse(0 1.2 3.68438n 100p 100p 3.025n 6.25n)
rt14 t14_s t14 50
xs14 t14 hit_l freeze rearm 0 fired[14] vddl 0 tap_sense
cw14 fired[14] 0 8f
vt15 t15_s 0 pulse(1.2 0 3.87969n 100p 100p 3.025n 6.25n)
rt15 t15_s t15 50
xs15 t15 hit_l freeze rearm vddl fired[15] vddl 0 tap_sense
cw15 fired[15] 0 8f
vt16 t16_s 0 pulse(0 1.2 4.07500n 100p 100p 3.025n 6.25n)
rt16 t16_s t16 50
xs16 t16 hit_l freeze rearm 0 fired[16] vddl 0 tap_sense
cw16 fired[16] 0 8f
vt17 t17_s 0 pulse(1.2 0 4.27031n 100p 100p 3.025n 6.25n)
rt17 t17_s t17 50
xs17 t17 hit_l freeze rearm vddl fired[17] vddl 0 tap_sense
cw17 fired[17] 0 8f
vt18 t18_s 0 pulse(0 1.2 4.46563n 100p 100p 3.025n 6.25n)
rt18 t18_s t18 50
xs18 t18 hit_l freeze rearm 0 fired[18] vddl 0 tap_sense
cw18 fired[18] 0 8f
vt19 t19_s 0 pulse(1.2 0 4.66094n 100p 100p 3.025n 6.25n)
rt19 t19_s t19 50
xs19 t19 hit_l freeze rearm vddl fired[19] vddl 0 tap_sense
cw19 fired[19] 0 8f
vt20 t20_s 0 pulse(0 1.2 4.85625n 100p 100p 3.025n 6.25n)
rt20 t20_s t20 50
xs20 t20 hit_l freeze rearm 0 fired[20] vddl 0 tap_sense
cw20 fired[20] 0 8f
vt21 t21_s 0 pulse(1.2 0 5.05156n 100p 100p 3.025n 6.25n)
rt21 t21_s t21 50
xs21 t21 hit_l freeze rearm vddl fired[21] vddl 0 tap_sense
cw21 fired[21] 0 8f
vt22 t22_s 0 pulse(0 1.2 5.24688n 100p 100p 3.025n 6.25n)
rt22 t22_s t22 50
xs22 t22 hit_l freeze rearm 0 fired[22] vddl 0 tap_sense
cw22 fired[22] 0 8f
vt23 t23_s 0 pulse(1.2 0 5.44219n 100p 100p 3.025n 6.25n)
rt23 t23_s t23 50
xs23 t23 hit_l freeze rearm vddl fired[23] vddl 0 tap_sense
cw23 fired[23] 0 8f
vt24 t24_s 0 pulse(0 1.2 5.63750n 100p 100p 3.025n 6.25n)
rt24 t24_s t24 50
xs24 t24 hit_l freeze rearm 0 fired[24] vddl 0 tap_sense
cw24 fired[24] 0 8f
vt25 t25_s 0 pulse(1.2 0 5.83281n 100p 100p 3.025n 6.25n)
rt25 t25_s t25 50
xs25 t25 hit_l freeze rearm vddl fired[25] vddl 0 tap_sense
cw25 fired[25] 0 8f
vt26 t26_s 0 pulse(0 1.2 6.02813n 100p 100p 3.025n 6.25n)
rt26 t26_s t26 50
xs26 t26 hit_l freeze rearm 0 fired[26] vddl 0 tap_sense
cw26 fired[26] 0 8f
vt27 t27_s 0 pulse(1.2 0 6.22344n 100p 100p 3.025n 6.25n)
rt27 t27_s t27 50
xs27 t27 hit_l freeze rearm vddl fired[27] vddl 0 tap_sense
cw27 fired[27] 0 8f
vt28 t28_s 0 pulse(0 1.2 6.41875n 100p 100p 3.025n 6.25n)
rt28 t28_s t28 50
xs28 t28 hit_l freeze rearm 0 fired[28] vddl 0 tap_sense
cw28 fired[28] 0 8f
vt29 t29_s 0 pulse(1.2 0 6.61406n 100p 100p 3.025n 6.25n)
rt29 t29_s t29 50
xs29 t29 hit_l freeze rearm vddl fired[29] vddl 0 tap_sense
cw29 fired[29] 0 8f
vt30 t30_s 0 pulse(0 1.2 6.80938n 100p 100p 3.025n 6.25n)
rt30 t30_s t30 50
xs30 t30 hit_l freeze rearm 0 fired[30] vddl 0 tap_sense
cw30 fired[30] 0 8f
vt31 t31_s 0 pulse(1.2 0 7.00469n 100p 100p 3.025n 6.25n)
rt31 t31_s t31 50
xs31 t31 hit_l freeze rearm vddl fired[31] vddl 0 tap_sense
cw31 fired[31] 0 8f
vt32 t32_s 0 pulse(0 1.2 7.20000n 100p 100p 3.025n 6.25n)
rt32 t32_s t32 50
xs32 t32 hit_l freeze rearm 0 fired[32] vddl 0 tap_sense
cw32 fired[32] 0 8f
xfe fired[32] fired[31] fired[30] fired[29] fired[28] fired[27] fired[26] fired[25] fired[24] fired[23] fired[22] fired[21] fired[20] fired[19] fired[18] fired[17] fired[16] fired[15] fired[14] fired[13] fired[12] fired[11] fired[10] fired[9] fired[8] fired[7] fired[6] fired[5] fired[4] fired[3] fired[2] fired[1] hit_l rearm res freeze vddl 0 first_edge
cwf freeze 0 45f
cwh hit_l 0 45f
xres 0 res 0 0 sky130_fd_pr__nfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
.control
set num_threads=1
save hit_l res freeze t1 fired[1] t2 fired[2] t3 fired[3] t4 fired[4] t5 fired[5] t6 fired[6] t7 fired[7] t8 fired[8] t9 fired[9] t10 fired[10] t11 fired[11] t12 fired[12] t13 fired[13] t14 fired[14] t15 fired[15] t16 fired[16] t17 fired[17] t18 fired[18] t19 fired[19] t20 fired[20] t21 fired[21] t22 fired[22] t23 fired[23] t24 fired[24] t25 fired[25] t26 fired[26] t27 fired[27] t28 fired[28] t29 fired[29] t30 fired[30] t31 fired[31] t32 fired[32]
tran 1p 63.1n 0 5p
meas tran th0 when v(hit_l)=0.6 rise=1
meas tran rr0 when v(res)=0.6 rise=1
meas tran rf0 when v(res)=0.6 fall=1
meas tran fz0 when v(freeze)=0.6 rise=1
meas tran f0_1 find v(fired[1]) at=14.2695n
meas tran f0_2 find v(fired[2]) at=14.2695n
meas tran f0_3 find v(fired[3]) at=14.2695n
meas tran f0_4 find v(fired[4]) at=14.2695n
meas tran f0_5 find v(fired[5]) at=14.2695n
meas tran f0_6 find v(fired[6]) at=14.2695n
meas tran f0_7 find v(fired[7]) at=14.2695n
meas tran f0_8 find v(fired[8]) at=14.2695n
meas tran f0_9 find v(fired[9]) at=14.2695n
meas tran f0_10 find v(fired[10]) at=14.2695n
meas tran f0_11 find v(fired[11]) at=14.2695n
meas tran f0_12 find v(fired[12]) at=14.2695n
meas tran f0_13 find v(fired[13]) at=14.2695n
meas tran f0_14 find v(fired[14]) at=14.2695n
meas tran f0_15 find v(fired[15]) at=14.2695n
meas tran f0_16 find v(fired[16]) at=14.2695n
meas tran f0_17 find v(fired[17]) at=14.2695n
meas tran f0_18 find v(fired[18]) at=14.2695n
meas tran f0_19 find v(fired[19]) at=14.2695n
meas tran f0_20 find v(fired[20]) at=14.2695n
meas tran f0_21 find v(fired[21]) at=14.2695n
meas tran f0_22 find v(fired[22]) at=14.2695n
meas tran f0_23 find v(fired[23]) at=14.2695n
meas tran f0_24 find v(fired[24]) at=14.2695n
meas tran f0_25 find v(fired[25]) at=14.2695n
meas tran f0_26 find v(fired[26]) at=14.2695n
meas tran f0_27 find v(fired[27]) at=14.2695n
meas tran f0_28 find v(fired[28]) at=14.2695n
meas tran f0_29 find v(fired[29]) at=14.2695n
meas tran f0_30 find v(fired[30]) at=14.2695n
meas tran f0_31 find v(fired[31]) at=14.2695n
meas tran f0_32 find v(fired[32]) at=14.2695n
meas tran th1 when v(hit_l)=0.6 rise=2
meas tran rr1 when v(res)=0.6 rise=2
meas tran rf1 when v(res)=0.6 fall=2
meas tran fz1 when v(freeze)=0.6 rise=2
meas tran f1_1 find v(fired[1]) at=28.3038n
meas tran f1_2 find v(fired[2]) at=28.3038n
meas tran f1_3 find v(fired[3]) at=28.3038n
meas tran f1_4 find v(fired[4]) at=28.3038n
meas tran f1_5 find v(fired[5]) at=28.3038n
meas tran f1_6 find v(fired[6]) at=28.3038n
meas tran f1_7 find v(fired[7]) at=28.3038n
meas tran f1_8 find v(fired[8]) at=28.3038n
meas tran f1_9 find v(fired[9]) at=28.3038n
meas tran f1_10 find v(fired[10]) at=28.3038n
meas tran f1_11 find v(fired[11]) at=28.3038n
meas tran f1_12 find v(fired[12]) at=28.3038n
meas tran f1_13 find v(fired[13]) at=28.3038n
meas tran f1_14 find v(fired[14]) at=28.3038n
meas tran f1_15 find v(fired[15]) at=28.3038n
meas tran f1_16 find v(fired[16]) at=28.3038n
meas tran f1_17 find v(fired[17]) at=28.3038n
meas tran f1_18 find v(fired[18]) at=28.3038n
meas tran f1_19 find v(fired[19]) at=28.3038n
meas tran f1_20 find v(fired[20]) at=28.3038n
meas tran f1_21 find v(fired[21]) at=28.3038n
meas tran f1_22 find v(fired[22]) at=28.3038n
meas tran f1_23 find v(fired[23]) at=28.3038n
meas tran f1_24 find v(fired[24]) at=28.3038n
meas tran f1_25 find v(fired[25]) at=28.3038n
meas tran f1_26 find v(fired[26]) at=28.3038n
meas tran f1_27 find v(fired[27]) at=28.3038n
meas tran f1_28 find v(fired[28]) at=28.3038n
meas tran f1_29 find v(fired[29]) at=28.3038n
meas tran f1_30 find v(fired[30]) at=28.3038n
meas tran f1_31 find v(fired[31]) at=28.3038n
meas tran f1_32 find v(fired[32]) at=28.3038n
meas tran th2 when v(hit_l)=0.6 rise=3
meas tran rr2 when v(res)=0.6 rise=3
meas tran rf2 when v(res)=0.6 fall=3
meas tran fz2 when v(freeze)=0.6 rise=3
meas tran f2_1 find v(fired[1]) at=44.7400n
meas tran f2_2 find v(fired[2]) at=44.7400n
meas tran f2_3 find v(fired[3]) at=44.7400n
meas tran f2_4 find v(fired[4]) at=44.7400n
meas tran f2_5 find v(fired[5]) at=44.7400n
meas tran f2_6 find v(fired[6]) at=44.7400n
meas tran f2_7 find v(fired[7]) at=44.7400n
meas tran f2_8 find v(fired[8]) at=44.7400n
meas tran f2_9 find v(fired[9]) at=44.7400n
meas tran f2_10 find v(fired[10]) at=44.7400n
meas tran f2_11 find v(fired[11]) at=44.7400n
meas tran f2_12 find v(fired[12]) at=44.7400n
meas tran f2_13 find v(fired[13]) at=44.7400n
meas tran f2_14 find v(fired[14]) at=44.7400n
meas tran f2_15 find v(fired[15]) at=44.7400n
meas tran f2_16 find v(fired[16]) at=44.7400n
meas tran f2_17 find v(fired[17]) at=44.7400n
meas tran f2_18 find v(fired[18]) at=44.7400n
meas tran f2_19 find v(fired[19]) at=44.7400n
meas tran f2_20 find v(fired[20]) at=44.7400n
meas tran f2_21 find v(fired[21]) at=44.7400n
meas tran f2_22 find v(fired[22]) at=44.7400n
meas tran f2_23 find v(fired[23]) at=44.7400n
meas tran f2_24 find v(fired[24]) at=44.7400n
meas tran f2_25 find v(fired[25]) at=44.7400n
meas tran f2_26 find v(fired[26]) at=44.7400n
meas tran f2_27 find v(fired[27]) at=44.7400n
meas tran f2_28 find v(fired[28]) at=44.7400n
meas tran f2_29 find v(fired[29]) at=44.7400n
meas tran f2_30 find v(fired[30]) at=44.7400n
meas tran f2_31 find v(fired[31]) at=44.7400n
meas tran f2_32 find v(fired[32]) at=44.7400n
meas tran th3 when v(hit_l)=0.6 rise=4
meas tran rr3 when v(res)=0.6 rise=4
meas tran rf3 when v(res)=0.6 fall=4
meas tran fz3 when v(freeze)=0.6 rise=4
meas tran f3_1 find v(fired[1]) at=55.0977n
meas tran f3_2 find v(fired[2]) at=55.0977n
meas tran f3_3 find v(fired[3]) at=55.0977n
meas tran f3_4 find v(fired[4]) at=55.0977n
meas tran f3_5 find v(fired[5]) at=55.0977n
meas tran f3_6 find v(fired[6]) at=55.0977n
meas tran f3_7 find v(fired[7]) at=55.0977n
meas tran f3_8 find v(fired[8]) at=55.0977n
meas tran f3_9 find v(fired[9]) at=55.0977n
meas tran f3_10 find v(fired[10]) at=55.0977n
meas tran f3_11 find v(fired[11]) at=55.0977n
meas tran f3_12 find v(fired[12]) at=55.0977n
meas tran f3_13 find v(fired[13]) at=55.0977n
meas tran f3_14 find v(fired[14]) at=55.0977n
meas tran f3_15 find v(fired[15]) at=55.0977n
meas tran f3_16 find v(fired[16]) at=55.0977n
meas tran f3_17 find v(fired[17]) at=55.0977n
meas tran f3_18 find v(fired[18]) at=55.0977n
meas tran f3_19 find v(fired[19]) at=55.0977n
meas tran f3_20 find v(fired[20]) at=55.0977n
meas tran f3_21 find v(fired[21]) at=55.0977n
meas tran f3_22 find v(fired[22]) at=55.0977n
meas tran f3_23 find v(fired[23]) at=55.0977n
meas tran f3_24 find v(fired[24]) at=55.0977n
meas tran f3_25 find v(fired[25]) at=55.0977n
meas tran f3_26 find v(fired[26]) at=55.0977n
meas tran f3_27 find v(fired[27]) at=55.0977n
meas tran f3_28 find v(fired[28]) at=55.0977n
meas tran f3_29 find v(fired[29]) at=55.0977n
meas tran f3_30 find v(fired[30]) at=55.0977n
meas tran f3_31 find v(fired[31]) at=55.0977n
meas tran f3_32 find v(fired[32]) at=55.0977n
.endc
.end
