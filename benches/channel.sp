FIGDAL channel, whole circuit with its logic in Icarus
.include spice/dll.spice
.include spice/figdal.spice
.include benches/logic_driver.spice

* supply through the package, reference and trim pins
vsupply vdd_pcb 0 @SUPPLY@
rpackage vdd_pcb vdd_pkg 0.5
lpackage vdd_pkg vdd 1n
vref vref_src 0 {1.5*ref_scale}
rref vref_src vref_reg 10k
vtrim3 trim3 0 {vdd}
vtrim2 trim2 0 0
vtrim1 trim1 0 0
vtrim0 trim0 0 0

* clock with its rising fronts at 1 ns + n 6.25 ns, and the hits
vclock clk_src 0 pulse(0 {vdd} 0.975n 50p 50p 3.075n 6.25n)
rclock clk_src clk 50
vhit hit_src 0 pwl(@HITS@)
rhit hit_src hit 50
vreset rst_n 0 {vdd}

xdut vdd 0 vref_reg clk hit trim3 trim2 trim1 trim0 hold_n dll_start count_rst_n clear_n done_h busy_h
+ @FLAGS@
+ @FINE@
+ cnt_r_h1 cnt_r_h0 cnt_f_h1 cnt_f_h0 tapb8_h tapb16_h tapb24_h figdal_core

* logic
.model to_logic adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p
.model from_logic dac_bridge out_low=0 out_high={vdd} t_rise=80p t_fall=80p
.model channel_logic d_cosim simulation="ivlng" sim_args=["@VVP@"] delay=@LOGIC_DELAY@
ainputs [clk rst_n tapb8_h tapb16_h tapb24_h done_h busy_h @FLAGS@ @FINE@ cnt_r_h1 cnt_r_h0 cnt_f_h1 cnt_f_h0]
+ [d_clk d_rst_n d_tapb8 d_tapb16 d_tapb24 d_done d_busy @D_FLAGS@ @D_FINE@ d_cr1 d_cr0 d_cf1 d_cf0] to_logic
alogic [d_clk d_rst_n d_tapb8 d_tapb16 d_tapb24 d_done d_busy @D_FLAGS@ @D_FINE@ d_cr1 d_cr0 d_cf1 d_cf0]
+ [d_hold_n d_dll_start d_count_rst_n d_clear_n d_valid d_missed d_code9 d_code8 d_code7 d_code6 d_code5 d_code4 d_code3 d_code2 d_code1 d_code0]
+ channel_logic
* every output of the logic reads low in the operating point, so the pfd, the pump's pull-up,
* the counter and the front end enter it held or idle; the logic releases them after time 0
aoutputs [d_hold_n d_dll_start d_count_rst_n d_clear_n d_valid] [hold_logic start_logic count_logic clear_logic valid] from_logic
xdrive_hold hold_logic hold_n vdd 0 logic_driver
xdrive_start start_logic dll_start vdd 0 logic_driver
xdrive_count count_logic count_rst_n vdd 0 logic_driver
xdrive_clear clear_logic clear_n vdd 0 logic_driver

* the DLL and reg12 start at the lock run's final control voltage and rails
.ic @START_STATE@

* the bridges would cut trtol to 1 for the whole circuit; the analog default is kept
.option xtrtol=7 klu @OPTIONS@

.control
set num_threads=1
save v(valid) v(xdut.clear) v(hold_n) v(xdut.vddl_cnv) v(xdut.vddl_dll) v(xdut.vctrl) v(xdut.hit_l) v(xdut.sclk) v(xdut.start) v(xdut.stop) v(xdut.done) v(xdut.rearm) v(xdut.busy)
tran 2p @TSTOP@ 0 @MAXSTEP@
meas tran vddl_cnv_v find v(xdut.vddl_cnv) at=@QUIET@
meas tran vddl_dll_v find v(xdut.vddl_dll) at=@QUIET@
meas tran vddl_cnv_min min v(xdut.vddl_cnv) from=@QUIET@ to=@TSTOP@
meas tran vddl_dll_min min v(xdut.vddl_dll) from=@QUIET@ to=@TSTOP@
meas tran vctrl_start find v(xdut.vctrl) at=@QUIET@
meas tran vctrl_end find v(xdut.vctrl) at=@TSTOP@
let droop_cnv = 1000*(vddl_cnv_v - vddl_cnv_min)
let droop_dll = 1000*(vddl_dll_v - vddl_dll_min)
let vctrl_drift = 1000*(vctrl_end - vctrl_start)
echo "vddl_cnv_droop_mv = $&droop_cnv"
echo "vddl_dll_droop_mv = $&droop_dll"
echo "vctrl_drift_mv = $&vctrl_drift"
write channel.raw v(valid) v(xdut.clear) v(hold_n) v(xdut.vddl_cnv) v(xdut.vddl_dll) v(xdut.vctrl) v(xdut.hit_l) v(xdut.sclk) v(xdut.start) v(xdut.stop) v(xdut.done) v(xdut.rearm) v(xdut.busy)
.endc
.end
