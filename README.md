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
 vref_reg --RC--+--> follower --> vddl_dll : dummy + delay_cell x32 + dummy, starve_bias, pfd, tap buffers
                +--> follower --> vddl_cnv : tap_sample latches, edge_select, gray_counter, ta_core, ta_ctrl

 clk --> clk_buf --> clk_l --+--> gray_counter: cnt_r (rising), cnt_f (cnt_r on the falling edge)
                             +--> input dummy --> t0 --> 32 x delay_cell --> t1..t32 --> end dummy
 pfd: tapb0 against tapb32 (identical tap_sample buffers) --> cp --> vctrl (MIM)
 hit --> hit_buf --> edge_select ready latch --> sclk --> tap_sample x32 (dual rail) --> front finder
 edge_select: stop = edge of tap j+2, flag of the stop gate that passed it --> start, stop
 vctrl --> ota5t --> vbuf --> idac4 (trim[3:0], Rcal, MIM) --> vrep --> replica control
 ta_core: ring A (behind start), ring B (at stop), XOR enable on vdd, 24-stage gated line --> fine[23:0]
 ta_ctrl: pass counter, idle latch, done, rearm; clear from figdal_ctrl
 done loads the flags, fine, cnt_r, cnt_f into figdal_code --> code[9:0], valid
```

The chip must release rst_n at a step of its range counter: figdal_ctrl releases the 2-bit
counter four clock edges after it samples rst_n high, so count 0 starts on that step.

## Results

Every figure below comes from the schematic (kit transistors with junction areas and estimated
wire loads) and names the run that made it. No figure comes from a real-number model or from an
extracted layout, because neither exists yet. signoff/pending lists every row that is not met
and every part that is not built.

| Row | Limit | Figure | Corner | Run |
|---|---|---|---|---|
| lock_time | at most 2 us | 0.56, 0.46, 1.17 us; unlocked | tt, fast, slow; slow_cold | `.ci/run` of commit fe99c20 on a clean clone |
| line_delay_error | +-0.5 % | +0.08, +0.13, -0.21, +0.56 % | tt, fast, slow, slow_cold | the same |
| line_mismatch | at most 3 LSB | 2.25 to 2.69 LSB over 10 seeds | tt | the same |
| ota_phase_margin | at least 60 deg | 84.1, 82.4, 85.0, 88.0 deg | tt, fast, slow, slow_cold | the same |
| ta_gain | 7.76 to 8.24, extracted | 8.76 printed by the schematic bench (fit residual 6.7 ps), which signoff does not take because one of the bench's stage measures found nothing; 6.4 with the line overfilled; no conversion | tt; fast; slow | the same; not drawn yet |
| sweep_error_typ | at most 1.5 LSB | 2.0 LSB, all 16 hits converted | tt | the same |
| sweep_error | at most 3 LSB | 2.0 LSB at tt; two of four hits in each run lost at slow; no code at slow_cold; fast stops in its operating point | all four | the same |
| conversion_time | at most 25 ns | 21.3 ns | tt | the same |
| ripple_code_shift | at most 1 LSB | 1 LSB at tt; fast stops in its operating point | tt, fast | the same |
| power | at most 1.5 mW | 2.75 mW (0.28 mW in the logic as kit cells), eight valid codes of eight hits | tt | the same |
| seam_error | at most 1 LSB | not shown yet: the seam bench has no time amplifier | tt | signoff/pending |

The typical sweep of that run, offset removed (code minus ideal), with the front index and fine
count that the bench's logic recorded for each code:

| Hit | Code | Ideal | Error (LSB) | Front | Fine count |
|---|---|---|---|---|---|
| 1 | 1021 | 1022.50 | -1.50 | 1 | 19 |
| 2 | 270 | 271.00 | -1.00 | 3 | 18 |
| 3 | 542 | 543.50 | -1.50 | 5 | 18 |
| 4 | 815 | 816.00 | -1.00 | 7 | 17 |
| 5 | 64 | 64.50 | -0.50 | 9 | 16 |
| 6 | 336 | 337.00 | -1.00 | 11 | 16 |
| 7 | 609 | 609.50 | -0.50 | 13 | 15 |
| 8 | 882 | 882.00 | +0.00 | 15 | 14 |
| 9 | 131 | 130.50 | +0.50 | 17 | 13 |
| 10 | 404 | 403.00 | +1.00 | 19 | 12 |
| 11 | 676 | 675.50 | +0.50 | 21 | 12 |
| 12 | 949 | 948.00 | +1.00 | 23 | 11 |
| 13 | 198 | 196.50 | +1.50 | 25 | 10 |
| 14 | 471 | 469.00 | +2.00 | 27 | 9 |
| 15 | 743 | 741.50 | +1.50 | 29 | 9 |
| 16 | 1013 | 1014.00 | -1.00 | 31 | 11 |

The error rises by about 0.25 LSB a hit across the sweep and the last hit (front 31, next to
the line's wrap) falls back. Two contributors are measured: vctrl is kicked by about 22 mV as each
run starts and is still settling, which left the line up to 47 ps short in a development copy of
the deck that saves the taps, and the time amplifier's replica stage is about 6 % fast at trim
code 8 (ta gain 8.76 in this run). vddl_cnv no longer drifts with the
hit rate: reg12's shunt loop held it within 2.5 mV at the sixteen hits. Hits 1 to 4 are one run,
5 to 8 the next, and so on.

## Use

| Command | What it does |
|---|---|
| `make typ` | the whole channel at the typical corner, 16 hits across the window in four runs of four, each code against its ideal |
| `make test` | the CI check: netlists, logic, the tests of the measurement code, `signoff run` on every configuration, and the pending list |

`make corners`, `make ripple`, `make power` and `make step-check` run the longer records described
in doc/simulation.rst.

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
| scripts/ | Tcl measurement procedures and the kit-cell netlist writer |
| signoff/ | the sign-off configuration, the locked limits and the pending list |
| doc/ | design review, simulation cost and design failures |
| tests/ | tests of the measurement code, with their inputs in tests/cases/ |
