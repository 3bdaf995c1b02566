.subckt figdal_core vdd vss vref_reg clk hit trim[3] trim[2] trim[1] trim[0] hold_n count_rst_n
+ done_h fired_h[32] fired_h[31] fired_h[30] fired_h[29] fired_h[28] fired_h[27] fired_h[26] fired_h[25] fired_h[24] fired_h[23] fired_h[22] fired_h[21] fired_h[20] fired_h[19] fired_h[18] fired_h[17] fired_h[16] fired_h[15] fired_h[14] fired_h[13] fired_h[12] fired_h[11] fired_h[10] fired_h[9] fired_h[8] fired_h[7] fired_h[6] fired_h[5] fired_h[4] fired_h[3] fired_h[2] fired_h[1]
+ fine_h[23] fine_h[22] fine_h[21] fine_h[20] fine_h[19] fine_h[18] fine_h[17] fine_h[16] fine_h[15] fine_h[14] fine_h[13] fine_h[12] fine_h[11] fine_h[10] fine_h[9] fine_h[8] fine_h[7] fine_h[6] fine_h[5] fine_h[4] fine_h[3] fine_h[2] fine_h[1] fine_h[0]
+ cnt_r_h[1] cnt_r_h[0] cnt_f_h[1] cnt_f_h[0] tap8_h tap16_h tap24_h

* rails
xreg vdd vss vref_reg vddl_dll vddl_cnv reg12

* clock and hit inputs
xclk clk clk_l clk_cnt vdd vddl_dll vss clk_buf
xhit hit hit_l vdd vddl_cnv vss hit_buf

* master DLL
xdll clk_l hold_n vctrl vbuf t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 t16 t17 t18 t19 t20 t21 t22 t23 t24 t25 t26 t27 t28 t29 t30 t31 t32 vdd vddl_dll vss dll

* coarse taps, even taps flag a rise and odd taps a fall
xsense1 t1 hit_l freeze rearm vddl_cnv fired[1] vddl_cnv vss tap_sense
xsense2 t2 hit_l freeze rearm vss fired[2] vddl_cnv vss tap_sense
xsense3 t3 hit_l freeze rearm vddl_cnv fired[3] vddl_cnv vss tap_sense
xsense4 t4 hit_l freeze rearm vss fired[4] vddl_cnv vss tap_sense
xsense5 t5 hit_l freeze rearm vddl_cnv fired[5] vddl_cnv vss tap_sense
xsense6 t6 hit_l freeze rearm vss fired[6] vddl_cnv vss tap_sense
xsense7 t7 hit_l freeze rearm vddl_cnv fired[7] vddl_cnv vss tap_sense
xsense8 t8 hit_l freeze rearm vss fired[8] vddl_cnv vss tap_sense
xsense9 t9 hit_l freeze rearm vddl_cnv fired[9] vddl_cnv vss tap_sense
xsense10 t10 hit_l freeze rearm vss fired[10] vddl_cnv vss tap_sense
xsense11 t11 hit_l freeze rearm vddl_cnv fired[11] vddl_cnv vss tap_sense
xsense12 t12 hit_l freeze rearm vss fired[12] vddl_cnv vss tap_sense
xsense13 t13 hit_l freeze rearm vddl_cnv fired[13] vddl_cnv vss tap_sense
xsense14 t14 hit_l freeze rearm vss fired[14] vddl_cnv vss tap_sense
xsense15 t15 hit_l freeze rearm vddl_cnv fired[15] vddl_cnv vss tap_sense
xsense16 t16 hit_l freeze rearm vss fired[16] vddl_cnv vss tap_sense
xsense17 t17 hit_l freeze rearm vddl_cnv fired[17] vddl_cnv vss tap_sense
xsense18 t18 hit_l freeze rearm vss fired[18] vddl_cnv vss tap_sense
xsense19 t19 hit_l freeze rearm vddl_cnv fired[19] vddl_cnv vss tap_sense
xsense20 t20 hit_l freeze rearm vss fired[20] vddl_cnv vss tap_sense
xsense21 t21 hit_l freeze rearm vddl_cnv fired[21] vddl_cnv vss tap_sense
xsense22 t22 hit_l freeze rearm vss fired[22] vddl_cnv vss tap_sense
xsense23 t23 hit_l freeze rearm vddl_cnv fired[23] vddl_cnv vss tap_sense
xsense24 t24 hit_l freeze rearm vss fired[24] vddl_cnv vss tap_sense
xsense25 t25 hit_l freeze rearm vddl_cnv fired[25] vddl_cnv vss tap_sense
xsense26 t26 hit_l freeze rearm vss fired[26] vddl_cnv vss tap_sense
xsense27 t27 hit_l freeze rearm vddl_cnv fired[27] vddl_cnv vss tap_sense
xsense28 t28 hit_l freeze rearm vss fired[28] vddl_cnv vss tap_sense
xsense29 t29 hit_l freeze rearm vddl_cnv fired[29] vddl_cnv vss tap_sense
xsense30 t30 hit_l freeze rearm vss fired[30] vddl_cnv vss tap_sense
xsense31 t31 hit_l freeze rearm vddl_cnv fired[31] vddl_cnv vss tap_sense
xsense32 t32 hit_l freeze rearm vss fired[32] vddl_cnv vss tap_sense

* residue pulse
xfirst fired[32] fired[31] fired[30] fired[29] fired[28] fired[27] fired[26] fired[25] fired[24] fired[23] fired[22] fired[21] fired[20] fired[19] fired[18] fired[17] fired[16] fired[15] fired[14] fired[13] fired[12] fired[11] fired[10] fired[9] fired[8] fired[7] fired[6] fired[5] fired[4] fired[3] fired[2] fired[1] hit_l rearm res freeze vddl_cnv vss first_edge

* range counter and its hit samplers
xcount clk_cnt hit_l count_rst_n cnt_r[1] cnt_r[0] cnt_f[1] cnt_f[0] vddl_cnv vss gray_counter

* replica control and time amplifier
xtrim trim[3] trim[2] trim[1] trim[0] vctrl vrep vbuf vdd vss idac4
xstarve vrep vcp_rep vddl_cnv vss starve_bias
xta res vrep vcp_rep fine[23] fine[22] fine[21] fine[20] fine[19] fine[18] fine[17] fine[16] fine[15] fine[14] fine[13] fine[12] fine[11] fine[10] fine[9] fine[8] fine[7] fine[6] fine[5] fine[4] fine[3] fine[2] fine[1] fine[0] done rearm vddl_cnv vss ta_core

* level shifters to the logic
xup_done done done_h vdd vddl_cnv vss level_up
xup_fired1 fired[1] fired_h[1] vdd vddl_cnv vss level_up
xup_fired2 fired[2] fired_h[2] vdd vddl_cnv vss level_up
xup_fired3 fired[3] fired_h[3] vdd vddl_cnv vss level_up
xup_fired4 fired[4] fired_h[4] vdd vddl_cnv vss level_up
xup_fired5 fired[5] fired_h[5] vdd vddl_cnv vss level_up
xup_fired6 fired[6] fired_h[6] vdd vddl_cnv vss level_up
xup_fired7 fired[7] fired_h[7] vdd vddl_cnv vss level_up
xup_fired8 fired[8] fired_h[8] vdd vddl_cnv vss level_up
xup_fired9 fired[9] fired_h[9] vdd vddl_cnv vss level_up
xup_fired10 fired[10] fired_h[10] vdd vddl_cnv vss level_up
xup_fired11 fired[11] fired_h[11] vdd vddl_cnv vss level_up
xup_fired12 fired[12] fired_h[12] vdd vddl_cnv vss level_up
xup_fired13 fired[13] fired_h[13] vdd vddl_cnv vss level_up
xup_fired14 fired[14] fired_h[14] vdd vddl_cnv vss level_up
xup_fired15 fired[15] fired_h[15] vdd vddl_cnv vss level_up
xup_fired16 fired[16] fired_h[16] vdd vddl_cnv vss level_up
xup_fired17 fired[17] fired_h[17] vdd vddl_cnv vss level_up
xup_fired18 fired[18] fired_h[18] vdd vddl_cnv vss level_up
xup_fired19 fired[19] fired_h[19] vdd vddl_cnv vss level_up
xup_fired20 fired[20] fired_h[20] vdd vddl_cnv vss level_up
xup_fired21 fired[21] fired_h[21] vdd vddl_cnv vss level_up
xup_fired22 fired[22] fired_h[22] vdd vddl_cnv vss level_up
xup_fired23 fired[23] fired_h[23] vdd vddl_cnv vss level_up
xup_fired24 fired[24] fired_h[24] vdd vddl_cnv vss level_up
xup_fired25 fired[25] fired_h[25] vdd vddl_cnv vss level_up
xup_fired26 fired[26] fired_h[26] vdd vddl_cnv vss level_up
xup_fired27 fired[27] fired_h[27] vdd vddl_cnv vss level_up
xup_fired28 fired[28] fired_h[28] vdd vddl_cnv vss level_up
xup_fired29 fired[29] fired_h[29] vdd vddl_cnv vss level_up
xup_fired30 fired[30] fired_h[30] vdd vddl_cnv vss level_up
xup_fired31 fired[31] fired_h[31] vdd vddl_cnv vss level_up
xup_fired32 fired[32] fired_h[32] vdd vddl_cnv vss level_up
xup_fine0 fine[0] fine_h[0] vdd vddl_cnv vss level_up
xup_fine1 fine[1] fine_h[1] vdd vddl_cnv vss level_up
xup_fine2 fine[2] fine_h[2] vdd vddl_cnv vss level_up
xup_fine3 fine[3] fine_h[3] vdd vddl_cnv vss level_up
xup_fine4 fine[4] fine_h[4] vdd vddl_cnv vss level_up
xup_fine5 fine[5] fine_h[5] vdd vddl_cnv vss level_up
xup_fine6 fine[6] fine_h[6] vdd vddl_cnv vss level_up
xup_fine7 fine[7] fine_h[7] vdd vddl_cnv vss level_up
xup_fine8 fine[8] fine_h[8] vdd vddl_cnv vss level_up
xup_fine9 fine[9] fine_h[9] vdd vddl_cnv vss level_up
xup_fine10 fine[10] fine_h[10] vdd vddl_cnv vss level_up
xup_fine11 fine[11] fine_h[11] vdd vddl_cnv vss level_up
xup_fine12 fine[12] fine_h[12] vdd vddl_cnv vss level_up
xup_fine13 fine[13] fine_h[13] vdd vddl_cnv vss level_up
xup_fine14 fine[14] fine_h[14] vdd vddl_cnv vss level_up
xup_fine15 fine[15] fine_h[15] vdd vddl_cnv vss level_up
xup_fine16 fine[16] fine_h[16] vdd vddl_cnv vss level_up
xup_fine17 fine[17] fine_h[17] vdd vddl_cnv vss level_up
xup_fine18 fine[18] fine_h[18] vdd vddl_cnv vss level_up
xup_fine19 fine[19] fine_h[19] vdd vddl_cnv vss level_up
xup_fine20 fine[20] fine_h[20] vdd vddl_cnv vss level_up
xup_fine21 fine[21] fine_h[21] vdd vddl_cnv vss level_up
xup_fine22 fine[22] fine_h[22] vdd vddl_cnv vss level_up
xup_fine23 fine[23] fine_h[23] vdd vddl_cnv vss level_up
xup_cnt_r1 cnt_r[1] cnt_r_h[1] vdd vddl_cnv vss level_up
xup_cnt_f1 cnt_f[1] cnt_f_h[1] vdd vddl_cnv vss level_up
xup_cnt_r0 cnt_r[0] cnt_r_h[0] vdd vddl_cnv vss level_up
xup_cnt_f0 cnt_f[0] cnt_f_h[0] vdd vddl_cnv vss level_up
xup_tap8 t8 tap8_h vdd vddl_dll vss level_up
xup_tap16 t16 tap16_h vdd vddl_dll vss level_up
xup_tap24 t24 tap24_h vdd vddl_dll vss level_up

* estimated wire loads (met1 and met2 at about 0.15 fF/um)
cw_hit hit_l vss 45f
cw_freeze freeze vss 45f
cw_rearm rearm vss 60f
cw_res res vss 8f
cw_vrep vrep vss 30f
cw_vcp_rep vcp_rep vss 30f
cw_clk_cnt clk_cnt vss 20f
cw_fired1 fired[1] vss 6f
cw_fired2 fired[2] vss 6f
cw_fired3 fired[3] vss 6f
cw_fired4 fired[4] vss 6f
cw_fired5 fired[5] vss 6f
cw_fired6 fired[6] vss 6f
cw_fired7 fired[7] vss 6f
cw_fired8 fired[8] vss 6f
cw_fired9 fired[9] vss 6f
cw_fired10 fired[10] vss 6f
cw_fired11 fired[11] vss 6f
cw_fired12 fired[12] vss 6f
cw_fired13 fired[13] vss 6f
cw_fired14 fired[14] vss 6f
cw_fired15 fired[15] vss 6f
cw_fired16 fired[16] vss 6f
cw_fired17 fired[17] vss 6f
cw_fired18 fired[18] vss 6f
cw_fired19 fired[19] vss 6f
cw_fired20 fired[20] vss 6f
cw_fired21 fired[21] vss 6f
cw_fired22 fired[22] vss 6f
cw_fired23 fired[23] vss 6f
cw_fired24 fired[24] vss 6f
cw_fired25 fired[25] vss 6f
cw_fired26 fired[26] vss 6f
cw_fired27 fired[27] vss 6f
cw_fired28 fired[28] vss 6f
cw_fired29 fired[29] vss 6f
cw_fired30 fired[30] vss 6f
cw_fired31 fired[31] vss 6f
cw_fired32 fired[32] vss 6f
.ends figdal_core
