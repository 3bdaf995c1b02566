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

xdut vdd 0 vref_reg clk hit trim3 trim2 trim1 trim0 hold_n count_rst_n
+ done_h @FIRED@
+ @FINE@
+ cnt_r_h1 cnt_r_h0 cnt_f_h1 cnt_f_h0 tap8_h tap16_h tap24_h figdal_core

* logic
.model to_logic adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p
.model from_logic dac_bridge out_low=0 out_high={vdd} t_rise=80p t_fall=80p
.model channel_logic d_cosim simulation="ivlng" sim_args=["figdal_bench.vvp"] delay=@LOGIC_DELAY@
ainputs [clk rst_n tap8_h tap16_h tap24_h done_h @FIRED@ @FINE@ cnt_r_h1 cnt_r_h0 cnt_f_h1 cnt_f_h0]
+ [d_clk d_rst_n d_tap8 d_tap16 d_tap24 d_done @D_FIRED@ @D_FINE@ d_cr1 d_cr0 d_cf1 d_cf0] to_logic
alogic [d_clk d_rst_n d_tap8 d_tap16 d_tap24 d_done @D_FIRED@ @D_FINE@ d_cr1 d_cr0 d_cf1 d_cf0]
+ [d_hold_n d_count_rst_n d_valid d_missed d_code9 d_code8 d_code7 d_code6 d_code5 d_code4 d_code3 d_code2 d_code1 d_code0]
+ channel_logic
aoutputs [d_hold_n d_count_rst_n d_valid] [hold_logic count_logic valid] from_logic
xdrive_hold hold_logic hold_n vdd 0 logic_driver
xdrive_count count_logic count_rst_n vdd 0 logic_driver

.ic v(xdut.vctrl)=@VCTRL@

* the front end has no power-on clear yet, so it starts idle: every flag clear and the
* wired-or precharged
.ic v(xdut.xfirst.anyb)=1.1
.ic v(xdut.xsense1.qb)=1.1
.ic v(xdut.xsense2.qb)=1.1
.ic v(xdut.xsense3.qb)=1.1
.ic v(xdut.xsense4.qb)=1.1
.ic v(xdut.xsense5.qb)=1.1
.ic v(xdut.xsense6.qb)=1.1
.ic v(xdut.xsense7.qb)=1.1
.ic v(xdut.xsense8.qb)=1.1
.ic v(xdut.xsense9.qb)=1.1
.ic v(xdut.xsense10.qb)=1.1
.ic v(xdut.xsense11.qb)=1.1
.ic v(xdut.xsense12.qb)=1.1
.ic v(xdut.xsense13.qb)=1.1
.ic v(xdut.xsense14.qb)=1.1
.ic v(xdut.xsense15.qb)=1.1
.ic v(xdut.xsense16.qb)=1.1
.ic v(xdut.xsense17.qb)=1.1
.ic v(xdut.xsense18.qb)=1.1
.ic v(xdut.xsense19.qb)=1.1
.ic v(xdut.xsense20.qb)=1.1
.ic v(xdut.xsense21.qb)=1.1
.ic v(xdut.xsense22.qb)=1.1
.ic v(xdut.xsense23.qb)=1.1
.ic v(xdut.xsense24.qb)=1.1
.ic v(xdut.xsense25.qb)=1.1
.ic v(xdut.xsense26.qb)=1.1
.ic v(xdut.xsense27.qb)=1.1
.ic v(xdut.xsense28.qb)=1.1
.ic v(xdut.xsense29.qb)=1.1
.ic v(xdut.xsense30.qb)=1.1
.ic v(xdut.xsense31.qb)=1.1
.ic v(xdut.xsense32.qb)=1.1

* the bridges would cut trtol to 1 for the whole circuit; the analog default is kept
.option xtrtol=7 klu

.control
set num_threads=1
save v(valid) v(xdut.vddl_cnv) v(xdut.vddl_dll) v(xdut.vctrl)
tran 2p @TSTOP@ 0 @MAXSTEP@
meas tran vddl_cnv_v find v(xdut.vddl_cnv) at=@QUIET@
meas tran vddl_dll_v find v(xdut.vddl_dll) at=@QUIET@
meas tran vddl_cnv_min min v(xdut.vddl_cnv) from=@QUIET@ to=@TSTOP@
meas tran vddl_dll_min min v(xdut.vddl_dll) from=@QUIET@ to=@TSTOP@
meas tran vctrl_start find v(xdut.vctrl) at=@QUIET@
meas tran vctrl_end find v(xdut.vctrl) at=@TSTOP@
let droop_cnv = 1000*(vddl_cnv_v - vddl_cnv_min)
let droop_dll = 1000*(vddl_dll_v - vddl_dll_min)
echo "vddl_cnv_droop_mv = $&droop_cnv"
echo "vddl_dll_droop_mv = $&droop_dll"
.endc
.end
