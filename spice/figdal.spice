.subckt figdal_core vdd vss vref_reg clk hit trim3 trim2 trim1 trim0 hold_n count_rst_n
+ done_h fired_h32 fired_h31 fired_h30 fired_h29 fired_h28 fired_h27 fired_h26 fired_h25 fired_h24 fired_h23 fired_h22 fired_h21 fired_h20 fired_h19 fired_h18 fired_h17 fired_h16 fired_h15 fired_h14 fired_h13 fired_h12 fired_h11 fired_h10 fired_h9 fired_h8 fired_h7 fired_h6 fired_h5 fired_h4 fired_h3 fired_h2 fired_h1
+ fine_h23 fine_h22 fine_h21 fine_h20 fine_h19 fine_h18 fine_h17 fine_h16 fine_h15 fine_h14 fine_h13 fine_h12 fine_h11 fine_h10 fine_h9 fine_h8 fine_h7 fine_h6 fine_h5 fine_h4 fine_h3 fine_h2 fine_h1 fine_h0
+ cnt_r_h1 cnt_r_h0 cnt_f_h1 cnt_f_h0 tap8_h tap16_h tap24_h

* rails
xreg vdd vss vref_reg vddl_dll vddl_cnv reg12

* clock and hit inputs
xclk clk clk_l clk_cnt vdd vddl_dll vss clk_buf
xhit hit hit_l vdd vddl_cnv vss hit_buf

* master DLL
xdll clk_l hold_n vctrl vbuf t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 t16 t17 t18 t19 t20 t21 t22 t23 t24 t25 t26 t27 t28 t29 t30 t31 t32 vdd vddl_dll vss dll

* coarse taps, even taps flag a rise and odd taps a fall
xsense1 t1 hit_l freeze rearm vddl_cnv fired1 vddl_cnv vss tap_sense
xsense2 t2 hit_l freeze rearm vss fired2 vddl_cnv vss tap_sense
xsense3 t3 hit_l freeze rearm vddl_cnv fired3 vddl_cnv vss tap_sense
xsense4 t4 hit_l freeze rearm vss fired4 vddl_cnv vss tap_sense
xsense5 t5 hit_l freeze rearm vddl_cnv fired5 vddl_cnv vss tap_sense
xsense6 t6 hit_l freeze rearm vss fired6 vddl_cnv vss tap_sense
xsense7 t7 hit_l freeze rearm vddl_cnv fired7 vddl_cnv vss tap_sense
xsense8 t8 hit_l freeze rearm vss fired8 vddl_cnv vss tap_sense
xsense9 t9 hit_l freeze rearm vddl_cnv fired9 vddl_cnv vss tap_sense
xsense10 t10 hit_l freeze rearm vss fired10 vddl_cnv vss tap_sense
xsense11 t11 hit_l freeze rearm vddl_cnv fired11 vddl_cnv vss tap_sense
xsense12 t12 hit_l freeze rearm vss fired12 vddl_cnv vss tap_sense
xsense13 t13 hit_l freeze rearm vddl_cnv fired13 vddl_cnv vss tap_sense
xsense14 t14 hit_l freeze rearm vss fired14 vddl_cnv vss tap_sense
xsense15 t15 hit_l freeze rearm vddl_cnv fired15 vddl_cnv vss tap_sense
xsense16 t16 hit_l freeze rearm vss fired16 vddl_cnv vss tap_sense
xsense17 t17 hit_l freeze rearm vddl_cnv fired17 vddl_cnv vss tap_sense
xsense18 t18 hit_l freeze rearm vss fired18 vddl_cnv vss tap_sense
xsense19 t19 hit_l freeze rearm vddl_cnv fired19 vddl_cnv vss tap_sense
xsense20 t20 hit_l freeze rearm vss fired20 vddl_cnv vss tap_sense
xsense21 t21 hit_l freeze rearm vddl_cnv fired21 vddl_cnv vss tap_sense
xsense22 t22 hit_l freeze rearm vss fired22 vddl_cnv vss tap_sense
xsense23 t23 hit_l freeze rearm vddl_cnv fired23 vddl_cnv vss tap_sense
xsense24 t24 hit_l freeze rearm vss fired24 vddl_cnv vss tap_sense
xsense25 t25 hit_l freeze rearm vddl_cnv fired25 vddl_cnv vss tap_sense
xsense26 t26 hit_l freeze rearm vss fired26 vddl_cnv vss tap_sense
xsense27 t27 hit_l freeze rearm vddl_cnv fired27 vddl_cnv vss tap_sense
xsense28 t28 hit_l freeze rearm vss fired28 vddl_cnv vss tap_sense
xsense29 t29 hit_l freeze rearm vddl_cnv fired29 vddl_cnv vss tap_sense
xsense30 t30 hit_l freeze rearm vss fired30 vddl_cnv vss tap_sense
xsense31 t31 hit_l freeze rearm vddl_cnv fired31 vddl_cnv vss tap_sense
xsense32 t32 hit_l freeze rearm vss fired32 vddl_cnv vss tap_sense

* residue pulse
xfirst fired32 fired31 fired30 fired29 fired28 fired27 fired26 fired25 fired24 fired23 fired22 fired21 fired20 fired19 fired18 fired17 fired16 fired15 fired14 fired13 fired12 fired11 fired10 fired9 fired8 fired7 fired6 fired5 fired4 fired3 fired2 fired1 hit_l rearm res freeze vddl_cnv vss first_edge

* range counter and its hit samplers
xcount clk_cnt hit_l count_rst_n cnt_r1 cnt_r0 cnt_f1 cnt_f0 vddl_cnv vss gray_counter

* replica control and time amplifier
xtrim trim3 trim2 trim1 trim0 vctrl vrep vbuf vdd vss idac4
xstarve vrep vcp_rep vddl_cnv vss starve_bias
xta res vrep vcp_rep fine23 fine22 fine21 fine20 fine19 fine18 fine17 fine16 fine15 fine14 fine13 fine12 fine11 fine10 fine9 fine8 fine7 fine6 fine5 fine4 fine3 fine2 fine1 fine0 done rearm vddl_cnv vss ta_core

* level shifters to the logic
xup_done done done_h vdd vddl_cnv vss level_up
xup_fired1 fired1 fired_h1 vdd vddl_cnv vss level_up
xup_fired2 fired2 fired_h2 vdd vddl_cnv vss level_up
xup_fired3 fired3 fired_h3 vdd vddl_cnv vss level_up
xup_fired4 fired4 fired_h4 vdd vddl_cnv vss level_up
xup_fired5 fired5 fired_h5 vdd vddl_cnv vss level_up
xup_fired6 fired6 fired_h6 vdd vddl_cnv vss level_up
xup_fired7 fired7 fired_h7 vdd vddl_cnv vss level_up
xup_fired8 fired8 fired_h8 vdd vddl_cnv vss level_up
xup_fired9 fired9 fired_h9 vdd vddl_cnv vss level_up
xup_fired10 fired10 fired_h10 vdd vddl_cnv vss level_up
xup_fired11 fired11 fired_h11 vdd vddl_cnv vss level_up
xup_fired12 fired12 fired_h12 vdd vddl_cnv vss level_up
xup_fired13 fired13 fired_h13 vdd vddl_cnv vss level_up
xup_fired14 fired14 fired_h14 vdd vddl_cnv vss level_up
xup_fired15 fired15 fired_h15 vdd vddl_cnv vss level_up
xup_fired16 fired16 fired_h16 vdd vddl_cnv vss level_up
xup_fired17 fired17 fired_h17 vdd vddl_cnv vss level_up
xup_fired18 fired18 fired_h18 vdd vddl_cnv vss level_up
xup_fired19 fired19 fired_h19 vdd vddl_cnv vss level_up
xup_fired20 fired20 fired_h20 vdd vddl_cnv vss level_up
xup_fired21 fired21 fired_h21 vdd vddl_cnv vss level_up
xup_fired22 fired22 fired_h22 vdd vddl_cnv vss level_up
xup_fired23 fired23 fired_h23 vdd vddl_cnv vss level_up
xup_fired24 fired24 fired_h24 vdd vddl_cnv vss level_up
xup_fired25 fired25 fired_h25 vdd vddl_cnv vss level_up
xup_fired26 fired26 fired_h26 vdd vddl_cnv vss level_up
xup_fired27 fired27 fired_h27 vdd vddl_cnv vss level_up
xup_fired28 fired28 fired_h28 vdd vddl_cnv vss level_up
xup_fired29 fired29 fired_h29 vdd vddl_cnv vss level_up
xup_fired30 fired30 fired_h30 vdd vddl_cnv vss level_up
xup_fired31 fired31 fired_h31 vdd vddl_cnv vss level_up
xup_fired32 fired32 fired_h32 vdd vddl_cnv vss level_up
xup_fine0 fine0 fine_h0 vdd vddl_cnv vss level_up
xup_fine1 fine1 fine_h1 vdd vddl_cnv vss level_up
xup_fine2 fine2 fine_h2 vdd vddl_cnv vss level_up
xup_fine3 fine3 fine_h3 vdd vddl_cnv vss level_up
xup_fine4 fine4 fine_h4 vdd vddl_cnv vss level_up
xup_fine5 fine5 fine_h5 vdd vddl_cnv vss level_up
xup_fine6 fine6 fine_h6 vdd vddl_cnv vss level_up
xup_fine7 fine7 fine_h7 vdd vddl_cnv vss level_up
xup_fine8 fine8 fine_h8 vdd vddl_cnv vss level_up
xup_fine9 fine9 fine_h9 vdd vddl_cnv vss level_up
xup_fine10 fine10 fine_h10 vdd vddl_cnv vss level_up
xup_fine11 fine11 fine_h11 vdd vddl_cnv vss level_up
xup_fine12 fine12 fine_h12 vdd vddl_cnv vss level_up
xup_fine13 fine13 fine_h13 vdd vddl_cnv vss level_up
xup_fine14 fine14 fine_h14 vdd vddl_cnv vss level_up
xup_fine15 fine15 fine_h15 vdd vddl_cnv vss level_up
xup_fine16 fine16 fine_h16 vdd vddl_cnv vss level_up
xup_fine17 fine17 fine_h17 vdd vddl_cnv vss level_up
xup_fine18 fine18 fine_h18 vdd vddl_cnv vss level_up
xup_fine19 fine19 fine_h19 vdd vddl_cnv vss level_up
xup_fine20 fine20 fine_h20 vdd vddl_cnv vss level_up
xup_fine21 fine21 fine_h21 vdd vddl_cnv vss level_up
xup_fine22 fine22 fine_h22 vdd vddl_cnv vss level_up
xup_fine23 fine23 fine_h23 vdd vddl_cnv vss level_up
xup_cnt_r1 cnt_r1 cnt_r_h1 vdd vddl_cnv vss level_up
xup_cnt_f1 cnt_f1 cnt_f_h1 vdd vddl_cnv vss level_up
xup_cnt_r0 cnt_r0 cnt_r_h0 vdd vddl_cnv vss level_up
xup_cnt_f0 cnt_f0 cnt_f_h0 vdd vddl_cnv vss level_up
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
cw_fired1 fired1 vss 6f
cw_fired2 fired2 vss 6f
cw_fired3 fired3 vss 6f
cw_fired4 fired4 vss 6f
cw_fired5 fired5 vss 6f
cw_fired6 fired6 vss 6f
cw_fired7 fired7 vss 6f
cw_fired8 fired8 vss 6f
cw_fired9 fired9 vss 6f
cw_fired10 fired10 vss 6f
cw_fired11 fired11 vss 6f
cw_fired12 fired12 vss 6f
cw_fired13 fired13 vss 6f
cw_fired14 fired14 vss 6f
cw_fired15 fired15 vss 6f
cw_fired16 fired16 vss 6f
cw_fired17 fired17 vss 6f
cw_fired18 fired18 vss 6f
cw_fired19 fired19 vss 6f
cw_fired20 fired20 vss 6f
cw_fired21 fired21 vss 6f
cw_fired22 fired22 vss 6f
cw_fired23 fired23 vss 6f
cw_fired24 fired24 vss 6f
cw_fired25 fired25 vss 6f
cw_fired26 fired26 vss 6f
cw_fired27 fired27 vss 6f
cw_fired28 fired28 vss 6f
cw_fired29 fired29 vss 6f
cw_fired30 fired30 vss 6f
cw_fired31 fired31 vss 6f
cw_fired32 fired32 vss 6f
.ends figdal_core
