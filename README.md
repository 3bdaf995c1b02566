# FIGDAL

FIGDAL is a one-channel time-to-digital converter for an automotive lidar receiver on SKY130. It gives
a 10-bit code with a 24.414 ps LSB over a 25 ns window, behind the chip's own 40 MHz range counter,
from a 1.8 V supply (1.62 to 1.98 V, -40 to 125 C).

Conversion has three steps. A 2-bit Gray counter at 160 MHz gives the 6.25 ns step, the master
DLL's own line of 32 current-starved stages is sampled at the hit and gives the 195.3 ps coarse
step, and a pulse-train time amplifier passes the coarse residue eight times through a gated
replica line for the 24.4 ps fine step. The code is

    D = (256 Dcounter - 8 Dctdc - Dftdc) mod 1024

```
 vref_reg --RC--+--> follower --> vddl_dll : delay_cell x32, starve_bias, pfd, clk_buf
                +--> follower --> vddl_cnv : tap_sense x32, first_edge, gray_counter, ta_core

 clk --> clk_buf --+--> gray_counter: cnt_r (rising), cnt_f (cnt_r on the falling edge)
                   +--> pfd --> cp --> vctrl (MIM) --> 32 x delay_cell --> taps t1..t32 --+
                         ^---------------------------------------- t32 ---------------------+
 hit --> hit_buf --> tap_sense x32 --> fired[32:1] --> first_edge --> res --> ta_core
 vctrl --> ota5t --> vbuf --> idac4 (trim[3:0], Rcal, MIM) --> vrep --> replica control
 ta_core: eight passes, 24-stage gated replica line --> fine[23:0], done, rearm
 done loads fired, fine, cnt_r, cnt_f into figdal_code --> code[9:0], valid
```

## Results

The figures below come from the schematic (transistors with junction areas and estimated wire
loads), each from the run named beside it. No figure comes from the real-number model or from an
extracted layout yet, because neither exists. signoff/pending lists every row not met.

| Row | Limit | Figure | Corner | Run |
|---|---|---|---|---|
| lock_time | at most 2 us | 0.83 us, 0.66 us | tt, fast | `signoff sim signoff/figdal.toml lock --corner tt` (and `fast`) |
| lock_time | at most 2 us | unlocked at 1.2 us | slow, slow_cold | the same at slow and slow_cold |
| line_delay_error | +-0.5 % | +0.27 %, -0.22 %, -3.04 %, -4.19 % | tt, fast, slow, slow_cold | the same lock runs, and `make test` on commit 883a119 |
| line_mismatch | at most 3 LSB | 3.24 to 3.59 LSB over 10 seeds | tt | `signoff sim signoff/figdal.toml line_mc --corner tt` |
| ota_phase_margin | at least 60 deg | 90.7, 92.1, 90.2, 91.1 deg | tt, slow, fast, slow_cold | `signoff sim signoff/figdal.toml ota --corner C` |
| ta_gain | 7.76 to 8.24 | 10.1, 9.0, no conversion | tt, fast, slow and slow_cold | `signoff sim signoff/figdal.toml ta --corner C` |
| sweep_error_typ, sweep_error, conversion_time, ripple_code_shift | see signoff/figdal.limits.toml | no figure: every sweep and ripple run timed out | all | `make test` on commit 883a119 (60-minute limit) |
| conversion_time | at most 25 ns | 23.1 ns, one hit (code 325) | tt | single-hit run of benches/channel.tcl at a 10 ps step, vctrl 0.92 V |
| power, model_agreement, density, logic rows | | no bench yet | | |

## Use

| Command | What it does |
|---|---|
| `make typ` | the whole channel at the typical corner, 16 hits across the window, each code against its ideal |
| `make test` | the CI check: netlists, logic, the tests of the measurement code, `signoff run` on every configuration, and the pending list |

`make corners`, `make ripple` and `make step-check` run the longer records described in
doc/simulation.rst. The whole-channel runs do not yet finish within their time limit, so `make typ`
ends with a time-out today.

The sign-off tool `signoff` is required; it judges every row of the specification. Its last line is
the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failure is listed in
signoff/pending. The other tools are ngspice 45 built with XSPICE and its Icarus co-simulation
library, xschem, Icarus Verilog, Yosys with read_slang, tclsh with tcllib, and the sky130A kit under
PDK_ROOT.

## Layout of the repository

| Folder | Contents |
|---|---|
| xschem/ | leaf schematics, netlisted to build/spice/ |
| spice/ | dll.spice and figdal.spice, the levels above the leaves |
| rtl/ | figdal_ctrl, figdal_code and the wrapper figdal_logic |
| benches/ | ngspice decks and the Tcl command bench of the whole channel |
| scripts/ | Tcl measurement procedures |
| signoff/ | the sign-off configuration, the locked limits and the pending list |
| doc/ | design review, simulation cost and design failures |
| tests/ | tests of the measurement code, with their inputs in tests/cases/ |
