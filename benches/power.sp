FIGDAL channel power at a 40 MHz hit rate, the logic as kit cells
.include spice/dll.spice
.include spice/figdal.spice
.include @GATES@
.include @KIT_CELLS@

* supply through the package; the logic is fed through its own meter from the same pin
vsupply vdd_pcb 0 {vdd}
rpackage vdd_pcb vdd_pkg 0.5
lpackage vdd_pkg vdd 1n
vlogic vdd vdd_logic 0
vref vref_src 0 {1.5*ref_scale}
rref vref_src vref_reg 10k
vtrim3 trim3 0 {vdd}
vtrim2 trim2 0 0
vtrim1 trim1 0 0
vtrim0 trim0 0 0

vclock clk_src 0 pulse(0 {vdd} 0.975n 50p 50p 3.075n 6.25n)
rclock clk_src clk 50
vhit hit_src 0 pwl(@HITS@)
rhit hit_src hit 50
vreset rst_n 0 {vdd}

xdut vdd 0 vref_reg clk hit trim3 trim2 trim1 trim0 hold_n dll_start count_rst_n clear_n done_h busy_h
+ @FLAGS@
+ @FINE@
+ cnt_r_h1 cnt_r_h0 cnt_f_h1 cnt_f_h0 tapb8_h tapb16_h tapb24_h figdal_core

xlogic clk rst_n tapb8_h tapb16_h tapb24_h done_h busy_h @FLAGS@ @FINE@ cnt_r_h1 cnt_r_h0 cnt_f_h1 cnt_f_h0
+ hold_n dll_start count_rst_n clear_n valid missed code9 code8 code7 code6 code5 code4 code3 code2 code1 code0
+ vdd_logic 0 figdal_logic

* the DLL and reg12 start at the lock run's final control voltage and rails, the logic in its released state
.ic @START_STATE@
.include @STATE@

.option klu @OPTIONS@

.control
set num_threads=1
save v(valid) v(missed) v(xdut.vddl_cnv) v(xdut.vddl_dll) i(vsupply) i(vlogic) i(vref)
tran 2p @TSTOP@ 0 @MAXSTEP@
meas tran supply_avg avg i(vsupply) from=@FROM@ to=@TO@
meas tran logic_avg avg i(vlogic) from=@FROM@ to=@TO@
meas tran vddl_cnv_v find v(xdut.vddl_cnv) at=@FROM@
meas tran vddl_cnv_min min v(xdut.vddl_cnv) from=@FROM@ to=@TO@
let power_mw = -1000 * supply_avg * @VDD@
let logic_mw = 1000 * logic_avg * @VDD@
let core_mw = power_mw - logic_mw
let droop_cnv = 1000 * (vddl_cnv_v - vddl_cnv_min)
echo "total_mw = $&power_mw"
echo "logic_mw = $&logic_mw"
echo "core_mw = $&core_mw"
echo "vddl_cnv_droop_mv = $&droop_cnv"
* valid codes counted as rising edges of valid in the window, misses as missed high with valid
let vh = @VDD@ / 2
let inside = (time ge @FROM@) * (time le @TO@ + 25n)
let high = (v(valid) gt vh) * inside
let points = length(high)
let rises = high[1,points-1] * (1 - high[0,points-2])
let valid_count = mean(rises) * (points - 1)
let misses = high * (v(missed) gt vh)
let missed_count = vecmax(misses)
echo "valid_count = $&valid_count"
echo "missed_count = $&missed_count"
.endc
.end
