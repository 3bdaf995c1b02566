.subckt figdal_core vdd vss vref_reg clk hit trim3 trim2 trim1 trim0 hold_n count_rst_n clear done_h busy_h
+ flag_h32 flag_h31 flag_h30 flag_h29 flag_h28 flag_h27 flag_h26 flag_h25 flag_h24 flag_h23 flag_h22 flag_h21 flag_h20 flag_h19 flag_h18 flag_h17 flag_h16 flag_h15 flag_h14 flag_h13 flag_h12 flag_h11 flag_h10 flag_h9 flag_h8 flag_h7 flag_h6 flag_h5 flag_h4 flag_h3 flag_h2 flag_h1
+ fine_h23 fine_h22 fine_h21 fine_h20 fine_h19 fine_h18 fine_h17 fine_h16 fine_h15 fine_h14 fine_h13 fine_h12 fine_h11 fine_h10 fine_h9 fine_h8 fine_h7 fine_h6 fine_h5 fine_h4 fine_h3 fine_h2 fine_h1 fine_h0
+ cnt_r_h1 cnt_r_h0 cnt_f_h1 cnt_f_h0 tapb8_h tapb16_h tapb24_h

* rails
xreg vdd vss vref_reg vddl_dll vddl_cnv reg12

* clock and hit inputs
xclk clk clk_l clk_cnt vdd vddl_dll vss clk_buf
xhit hit hit_l vdd vddl_cnv vss hit_buf

* master DLL, its pfd fed back from the sampler at t32
xdll clk_l hold_n dll_start tapb32 tapb0 vctrl vbuf t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 t16 t17 t18 t19 t20 t21 t22 t23 t24 t25 t26 t27 t28 t29 t30 t31 t32 vdd vddl_dll vss dll

* the logic has no start output yet, so the pump's start-up pull-up takes hold_n inverted
xdll_start_p dll_start hold_n vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xdll_start_n dll_start hold_n vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* tap samplers; an odd tap falls with the rising wave, so its outputs are swapped
xsample1 t1 sclk qbn1 qn1 tapb1 vddl_dll vddl_cnv vss tap_sample
xsample2 t2 sclk qn2 qbn2 tapb2 vddl_dll vddl_cnv vss tap_sample
xsample3 t3 sclk qbn3 qn3 tapb3 vddl_dll vddl_cnv vss tap_sample
xsample4 t4 sclk qn4 qbn4 tapb4 vddl_dll vddl_cnv vss tap_sample
xsample5 t5 sclk qbn5 qn5 tapb5 vddl_dll vddl_cnv vss tap_sample
xsample6 t6 sclk qn6 qbn6 tapb6 vddl_dll vddl_cnv vss tap_sample
xsample7 t7 sclk qbn7 qn7 tapb7 vddl_dll vddl_cnv vss tap_sample
xsample8 t8 sclk qn8 qbn8 tapb8 vddl_dll vddl_cnv vss tap_sample
xsample9 t9 sclk qbn9 qn9 tapb9 vddl_dll vddl_cnv vss tap_sample
xsample10 t10 sclk qn10 qbn10 tapb10 vddl_dll vddl_cnv vss tap_sample
xsample11 t11 sclk qbn11 qn11 tapb11 vddl_dll vddl_cnv vss tap_sample
xsample12 t12 sclk qn12 qbn12 tapb12 vddl_dll vddl_cnv vss tap_sample
xsample13 t13 sclk qbn13 qn13 tapb13 vddl_dll vddl_cnv vss tap_sample
xsample14 t14 sclk qn14 qbn14 tapb14 vddl_dll vddl_cnv vss tap_sample
xsample15 t15 sclk qbn15 qn15 tapb15 vddl_dll vddl_cnv vss tap_sample
xsample16 t16 sclk qn16 qbn16 tapb16 vddl_dll vddl_cnv vss tap_sample
xsample17 t17 sclk qbn17 qn17 tapb17 vddl_dll vddl_cnv vss tap_sample
xsample18 t18 sclk qn18 qbn18 tapb18 vddl_dll vddl_cnv vss tap_sample
xsample19 t19 sclk qbn19 qn19 tapb19 vddl_dll vddl_cnv vss tap_sample
xsample20 t20 sclk qn20 qbn20 tapb20 vddl_dll vddl_cnv vss tap_sample
xsample21 t21 sclk qbn21 qn21 tapb21 vddl_dll vddl_cnv vss tap_sample
xsample22 t22 sclk qn22 qbn22 tapb22 vddl_dll vddl_cnv vss tap_sample
xsample23 t23 sclk qbn23 qn23 tapb23 vddl_dll vddl_cnv vss tap_sample
xsample24 t24 sclk qn24 qbn24 tapb24 vddl_dll vddl_cnv vss tap_sample
xsample25 t25 sclk qbn25 qn25 tapb25 vddl_dll vddl_cnv vss tap_sample
xsample26 t26 sclk qn26 qbn26 tapb26 vddl_dll vddl_cnv vss tap_sample
xsample27 t27 sclk qbn27 qn27 tapb27 vddl_dll vddl_cnv vss tap_sample
xsample28 t28 sclk qn28 qbn28 tapb28 vddl_dll vddl_cnv vss tap_sample
xsample29 t29 sclk qbn29 qn29 tapb29 vddl_dll vddl_cnv vss tap_sample
xsample30 t30 sclk qn30 qbn30 tapb30 vddl_dll vddl_cnv vss tap_sample
xsample31 t31 sclk qbn31 qn31 tapb31 vddl_dll vddl_cnv vss tap_sample
xsample32 t32 sclk qn32 qbn32 tapb32 vddl_dll vddl_cnv vss tap_sample

* tapb0 carries the stop-gate input that edge_select puts on every other tapb, and the same
* wire estimate as tapb32 (cw_tapb0 below), so the pfd sees equal loads on ref and fb
xload0p tapb0_load tapb0 vddl_cnv vddl_cnv sky130_fd_pr__pfet_01v8_lvt W=0.42 L=0.48 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xload0n tapb0_load tapb0 vss vss sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* front finder, stop gates and residue
xedge qn1 qn2 qn3 qn4 qn5 qn6 qn7 qn8 qn9 qn10 qn11 qn12 qn13 qn14 qn15 qn16 qn17 qn18 qn19 qn20 qn21 qn22 qn23 qn24 qn25 qn26 qn27 qn28 qn29 qn30 qn31 qn32 qbn1 qbn2 qbn3 qbn4 qbn5 qbn6 qbn7 qbn8 qbn9 qbn10 qbn11 qbn12 qbn13 qbn14 qbn15 qbn16 qbn17 qbn18 qbn19 qbn20 qbn21 qbn22 qbn23 qbn24 qbn25 qbn26 qbn27 qbn28 qbn29 qbn30 qbn31 qbn32 tapb1 tapb2 tapb3 tapb4 tapb5 tapb6 tapb7 tapb8 tapb9 tapb10 tapb11 tapb12 tapb13 tapb14 tapb15 tapb16 tapb17 tapb18 tapb19 tapb20 tapb21 tapb22 tapb23 tapb24 tapb25 tapb26 tapb27 tapb28 tapb29 tapb30 tapb31 tapb32 hit_l rearm clear sclk start stop flag1 flag2 flag3 flag4 flag5 flag6 flag7 flag8 flag9 flag10 flag11 flag12 flag13 flag14 flag15 flag16 flag17 flag18 flag19 flag20 flag21 flag22 flag23 flag24 flag25 flag26 flag27 flag28 flag29 flag30 flag31 flag32 busy vddl_cnv vss edge_select

* range counter, sampled by the accepted hit
xcount clk_cnt sclk count_rst_n cnt_r1 cnt_r0 cnt_f1 cnt_f0 vddl_cnv vss gray_counter

* replica control and time amplifier
xtrim trim3 trim2 trim1 trim0 vctrl vrep vbuf vdd vss idac4
xstarve vrep vcp_rep vddl_cnv vss starve_bias
xta_core start stop vrep vcp_rep idle_b fine23 fine22 fine21 fine20 fine19 fine18 fine17 fine16 fine15 fine14 fine13 fine12 fine11 fine10 fine9 fine8 fine7 fine6 fine5 fine4 fine3 fine2 fine1 fine0 start_b tb tick vdd vddl_cnv vss ta_core
xta_ctrl start_b clear tb tick idle_b done rearm vddl_cnv vss ta_ctrl

* level shifters to the logic
xup_done done done_h vdd vddl_cnv vss level_up
xup_busy busy busy_h vdd vddl_cnv vss level_up
xup_flag1 flag1 flag_h1 vdd vddl_cnv vss level_up
xup_flag2 flag2 flag_h2 vdd vddl_cnv vss level_up
xup_flag3 flag3 flag_h3 vdd vddl_cnv vss level_up
xup_flag4 flag4 flag_h4 vdd vddl_cnv vss level_up
xup_flag5 flag5 flag_h5 vdd vddl_cnv vss level_up
xup_flag6 flag6 flag_h6 vdd vddl_cnv vss level_up
xup_flag7 flag7 flag_h7 vdd vddl_cnv vss level_up
xup_flag8 flag8 flag_h8 vdd vddl_cnv vss level_up
xup_flag9 flag9 flag_h9 vdd vddl_cnv vss level_up
xup_flag10 flag10 flag_h10 vdd vddl_cnv vss level_up
xup_flag11 flag11 flag_h11 vdd vddl_cnv vss level_up
xup_flag12 flag12 flag_h12 vdd vddl_cnv vss level_up
xup_flag13 flag13 flag_h13 vdd vddl_cnv vss level_up
xup_flag14 flag14 flag_h14 vdd vddl_cnv vss level_up
xup_flag15 flag15 flag_h15 vdd vddl_cnv vss level_up
xup_flag16 flag16 flag_h16 vdd vddl_cnv vss level_up
xup_flag17 flag17 flag_h17 vdd vddl_cnv vss level_up
xup_flag18 flag18 flag_h18 vdd vddl_cnv vss level_up
xup_flag19 flag19 flag_h19 vdd vddl_cnv vss level_up
xup_flag20 flag20 flag_h20 vdd vddl_cnv vss level_up
xup_flag21 flag21 flag_h21 vdd vddl_cnv vss level_up
xup_flag22 flag22 flag_h22 vdd vddl_cnv vss level_up
xup_flag23 flag23 flag_h23 vdd vddl_cnv vss level_up
xup_flag24 flag24 flag_h24 vdd vddl_cnv vss level_up
xup_flag25 flag25 flag_h25 vdd vddl_cnv vss level_up
xup_flag26 flag26 flag_h26 vdd vddl_cnv vss level_up
xup_flag27 flag27 flag_h27 vdd vddl_cnv vss level_up
xup_flag28 flag28 flag_h28 vdd vddl_cnv vss level_up
xup_flag29 flag29 flag_h29 vdd vddl_cnv vss level_up
xup_flag30 flag30 flag_h30 vdd vddl_cnv vss level_up
xup_flag31 flag31 flag_h31 vdd vddl_cnv vss level_up
xup_flag32 flag32 flag_h32 vdd vddl_cnv vss level_up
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
xup_cnt_r0 cnt_r0 cnt_r_h0 vdd vddl_cnv vss level_up
xup_cnt_f1 cnt_f1 cnt_f_h1 vdd vddl_cnv vss level_up
xup_cnt_f0 cnt_f0 cnt_f_h0 vdd vddl_cnv vss level_up
xup_tapb8 tapb8 tapb8_h vdd vddl_dll vss level_up
xup_tapb16 tapb16 tapb16_h vdd vddl_dll vss level_up
xup_tapb24 tapb24 tapb24_h vdd vddl_dll vss level_up

* estimated wire loads (met1 and met2 at about 0.15 fF/um)
cw_hit_l hit_l vss 45f
cw_sclk sclk vss 60f
cw_rearm rearm vss 60f
cw_clear clear vss 60f
cw_start start vss 10f
cw_stop stop vss 10f
cw_vrep vrep vss 30f
cw_vcp_rep vcp_rep vss 30f
cw_clk_cnt clk_cnt vss 20f
cw_flag1 flag1 vss 6f
cw_flag2 flag2 vss 6f
cw_flag3 flag3 vss 6f
cw_flag4 flag4 vss 6f
cw_flag5 flag5 vss 6f
cw_flag6 flag6 vss 6f
cw_flag7 flag7 vss 6f
cw_flag8 flag8 vss 6f
cw_flag9 flag9 vss 6f
cw_flag10 flag10 vss 6f
cw_flag11 flag11 vss 6f
cw_flag12 flag12 vss 6f
cw_flag13 flag13 vss 6f
cw_flag14 flag14 vss 6f
cw_flag15 flag15 vss 6f
cw_flag16 flag16 vss 6f
cw_flag17 flag17 vss 6f
cw_flag18 flag18 vss 6f
cw_flag19 flag19 vss 6f
cw_flag20 flag20 vss 6f
cw_flag21 flag21 vss 6f
cw_flag22 flag22 vss 6f
cw_flag23 flag23 vss 6f
cw_flag24 flag24 vss 6f
cw_flag25 flag25 vss 6f
cw_flag26 flag26 vss 6f
cw_flag27 flag27 vss 6f
cw_flag28 flag28 vss 6f
cw_flag29 flag29 vss 6f
cw_flag30 flag30 vss 6f
cw_flag31 flag31 vss 6f
cw_flag32 flag32 vss 6f
cw_tapb0 tapb0 vss 4f
cw_tapb1 tapb1 vss 4f
cw_tapb2 tapb2 vss 4f
cw_tapb3 tapb3 vss 4f
cw_tapb4 tapb4 vss 4f
cw_tapb5 tapb5 vss 4f
cw_tapb6 tapb6 vss 4f
cw_tapb7 tapb7 vss 4f
cw_tapb8 tapb8 vss 4f
cw_tapb9 tapb9 vss 4f
cw_tapb10 tapb10 vss 4f
cw_tapb11 tapb11 vss 4f
cw_tapb12 tapb12 vss 4f
cw_tapb13 tapb13 vss 4f
cw_tapb14 tapb14 vss 4f
cw_tapb15 tapb15 vss 4f
cw_tapb16 tapb16 vss 4f
cw_tapb17 tapb17 vss 4f
cw_tapb18 tapb18 vss 4f
cw_tapb19 tapb19 vss 4f
cw_tapb20 tapb20 vss 4f
cw_tapb21 tapb21 vss 4f
cw_tapb22 tapb22 vss 4f
cw_tapb23 tapb23 vss 4f
cw_tapb24 tapb24 vss 4f
cw_tapb25 tapb25 vss 4f
cw_tapb26 tapb26 vss 4f
cw_tapb27 tapb27 vss 4f
cw_tapb28 tapb28 vss 4f
cw_tapb29 tapb29 vss 4f
cw_tapb30 tapb30 vss 4f
cw_tapb31 tapb31 vss 4f
cw_tapb32 tapb32 vss 4f
.ends figdal_core
