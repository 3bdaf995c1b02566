gray_counter with a 160 MHz clock, a synchronous reset release and hits at six phases
vdd vdd 0 {vdd}
vl vl_s 0 1.2
rl vl_s vddl 1
vclk clk_s 0 pulse(0 {vdd} 0.975n 50p 50p 3.075n 6.25n)
rclk clk_s clk 50
xcb clk clk_l clk_cnt vdd vddl 0 clk_buf
cl clk_l 0 20f
vrst rst_s 0 pwl(0 0 20.1n 0 20.15n {vdd})
rrst rst_s rst_n 50
vhit hit_s 0 pwl(0 0 39.975n 0 40.025n {vdd} 43.000n {vdd} 43.050n 0 46.975n 0 47.025n {vdd} 50.000n {vdd} 50.050n 0 53.475n 0 53.525n {vdd} 56.500n {vdd} 56.550n 0 60.475n 0 60.525n {vdd} 63.500n {vdd} 63.550n 0 66.175n 0 66.225n {vdd} 69.200n {vdd} 69.250n 0 72.375n 0 72.425n {vdd} 75.400n {vdd} 75.450n 0)
rhit hit_s hit 50
xhb hit hit_l vdd vddl 0 hit_buf
ch hit_l 0 100f
xc clk_cnt hit_l rst_n cnt_r[1] cnt_r[0] cnt_f[1] cnt_f[0] vddl 0 gray_counter
xl_cnt_r1 cnt_r[1] o_cnt_r1 vdd vddl 0 level_up
xl_cnt_r0 cnt_r[0] o_cnt_r0 vdd vddl 0 level_up
xl_cnt_f1 cnt_f[1] o_cnt_f1 vdd vddl 0 level_up
xl_cnt_f0 cnt_f[0] o_cnt_f0 vdd vddl 0 level_up
.control
set num_threads=1
tran 1p 78.4n 0 5p
meas tran h0_cnt_r1 find v(cnt_r[1]) at=42.500n
meas tran h0_cnt_r0 find v(cnt_r[0]) at=42.500n
meas tran h0_cnt_f1 find v(cnt_f[1]) at=42.500n
meas tran h0_cnt_f0 find v(cnt_f[0]) at=42.500n
meas tran h1_cnt_r1 find v(cnt_r[1]) at=49.500n
meas tran h1_cnt_r0 find v(cnt_r[0]) at=49.500n
meas tran h1_cnt_f1 find v(cnt_f[1]) at=49.500n
meas tran h1_cnt_f0 find v(cnt_f[0]) at=49.500n
meas tran h2_cnt_r1 find v(cnt_r[1]) at=56.000n
meas tran h2_cnt_r0 find v(cnt_r[0]) at=56.000n
meas tran h2_cnt_f1 find v(cnt_f[1]) at=56.000n
meas tran h2_cnt_f0 find v(cnt_f[0]) at=56.000n
meas tran h3_cnt_r1 find v(cnt_r[1]) at=63.000n
meas tran h3_cnt_r0 find v(cnt_r[0]) at=63.000n
meas tran h3_cnt_f1 find v(cnt_f[1]) at=63.000n
meas tran h3_cnt_f0 find v(cnt_f[0]) at=63.000n
meas tran h4_cnt_r1 find v(cnt_r[1]) at=68.700n
meas tran h4_cnt_r0 find v(cnt_r[0]) at=68.700n
meas tran h4_cnt_f1 find v(cnt_f[1]) at=68.700n
meas tran h4_cnt_f0 find v(cnt_f[0]) at=68.700n
meas tran h5_cnt_r1 find v(cnt_r[1]) at=74.900n
meas tran h5_cnt_r0 find v(cnt_r[0]) at=74.900n
meas tran h5_cnt_f1 find v(cnt_f[1]) at=74.900n
meas tran h5_cnt_f0 find v(cnt_f[0]) at=74.900n
.endc
.end
