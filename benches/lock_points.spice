* lock vctrl of each corner: vctrl_v of `signoff sim signoff/figdal.toml lock --corner C` at
* commit f92b2bb for C = tt, slow, fast and slow_cold; slow and slow_cold share their rail, so
* the deck reads temp_probe in its control section and sets cold
.param vctrl_tt=0.9486
.param vctrl_slow=1.0981
.param vctrl_fast=0.8968
.param vctrl_slow_cold=1.1115
.param cold=0
.param vctrl_level={vdd > 1.9 ? vctrl_fast : (vdd > 1.7 ? vctrl_tt : (cold > 0.5 ? vctrl_slow_cold : vctrl_slow))}
btemp temp_probe 0 v=temper
rtemp temp_probe 0 1meg
