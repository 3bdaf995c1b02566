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
 vctrl --> ota5t --> vbuf --> line starve gates and starve_bias, and idac4 (trim[3:0], Rcal, MIM) --> vrep --> replica control
 ta_core: ring A (behind start), ring B (at stop), XOR enable on vdd, 24-stage gated line --> fine[23:0]
 ta_ctrl: pass counter, idle latch, done, rearm; clear from figdal_ctrl
 done loads the flags, fine, cnt_r, cnt_f into figdal_code --> code[9:0], valid
```

The chip must release rst_n at a step of its range counter: figdal_ctrl releases the 2-bit
counter four clock edges after it samples rst_n high, so count 0 starts on that step.

The untrimmed code is trim[3:0] = 1000 (trim3 high), and every row before trim is taken at it.
With all four trim pins low the typical sweep fails its 1.5 LSB limit.

## Results

Every figure below comes from the schematic (kit transistors with junction areas and estimated
wire loads) and names the run that made it. Rows before trim are taken at trim code 1000. No
figure comes from a real-number model or from an extracted layout, because neither exists yet.
signoff/pending lists every row that is not met and every part that is not built.

| Row | Limit | Figure | Corner | Run |
|---|---|---|---|---|
| lock_time | at most 2 us | 0.51, 0.49, 0.99, 0.91 us | tt, fast, slow, slow_cold | `.ci/run` of commit e81c014 on a clean clone |
| line_delay_error | +-0.5 % | +0.02, +0.04, +0.04, -0.14 % | tt, fast, slow, slow_cold | the same |
| line_mismatch | at most 3 LSB | 2.25 to 2.69 LSB over 10 seeds | tt | the same |
| ota_phase_margin | at least 60 deg | 91.1, 90.6, 93.4, 91.9 deg | tt, fast, slow, slow_cold | the same |
| ta_gain | 7.76 to 8.24, extracted | 8.76 from the schematic bench; 6.38; no usable fit; no value (the bench holds the typical vctrl at every corner) | tt; fast; slow; slow_cold | the same; not drawn yet |
| sweep_error_typ | at most 1.5 LSB | 1.44 LSB, all 16 hits converted | tt | `.ci/run` of commit e81c014 on a clean clone |
| sweep_error | at most 3 LSB | 1.44 LSB at tt and 1.63 LSB at fast; 3.88 LSB at slow, all 16 converted, with vctrl moving 9.6 mV over a run; at slow_cold no hit converts (the lock guard restarts the DLL 70 ns into each run, and done never comes); of the crossed corners, 3.19 LSB at ff, 125 C, 1.62 V and 3.75 LSB at ss, 125 C, 1.62 V with low passives, and at ff, 125 C, 1.98 V 1.50 LSB with the sweep's hits but a failure of the limit with hits 15.37 LSB apart | all four; crossed corners in doc/simulation.rst | `.ci/run` of commit f07fcae on a clean clone; `signoff sim` at the crossed corners |
| conversion_time | at most 25 ns | 21.1 ns at tt, 19.9 ns at fast, 23.1 ns at slow; none at slow_cold | all four | `.ci/run` of commit f07fcae on a clean clone |
| ripple_code_shift | at most 1 LSB | 0 LSB at tt, fast and slow, every hit converted; at slow_cold no hit converts (as in the sweep) | all four | the same |
| power | at most 1.5 mW | no figure: signoff starts the power bench after every sweep and ripple, and its run had not ended at the bench's 45-minute limit; 2.75 mW in the `.ci/run` of commit fe99c20 | tt | the same |
| pump_zero_charge_phase (own row) | +-10 ps | +2.1, +3.2, +2.6, -5.5 ps | tt, fast, slow, slow_cold | `.ci/run` of commit e81c014 on a clean clone |
| pump_current_match (own row) | at most 1 % | 0.18, 0.08, 0.61, 0.95 % | tt, fast, slow, slow_cold | the same |
| pfd_floating_nodes (own row) | 0 | 0 | every corner, and the six crossed corners | `signoff sim` with the bench of commit 758eba4 |
| seam_error | at most 1 LSB | not shown yet: the seam bench has no time amplifier | tt | signoff/pending |

The typical sweep of that run, offset removed (code minus ideal), with the front index and fine
count that the bench's logic recorded for each code:

| Hit | Code | Ideal | Error (LSB) | Front | Fine count |
|---|---|---|---|---|---|
| 1 | 773 | 772.94 | +0.06 | 1 | 11 |
| 2 | 22 | 21.44 | +0.56 | 3 | 10 |
| 3 | 294 | 293.94 | +0.06 | 5 | 10 |
| 4 | 567 | 566.44 | +0.56 | 7 | 9 |
| 5 | 839 | 838.94 | +0.06 | 9 | 9 |
| 6 | 88 | 87.44 | +0.56 | 11 | 8 |
| 7 | 360 | 359.94 | +0.06 | 13 | 8 |
| 8 | 633 | 632.44 | +0.56 | 15 | 7 |
| 9 | 904 | 904.94 | -0.94 | 18 | 16 |
| 10 | 154 | 153.44 | +0.56 | 20 | 14 |
| 11 | 425 | 425.94 | -0.94 | 22 | 15 |
| 12 | 699 | 698.44 | +0.56 | 24 | 13 |
| 13 | 971 | 970.94 | +0.06 | 26 | 13 |
| 14 | 220 | 219.44 | +0.56 | 28 | 12 |
| 15 | 491 | 491.94 | -0.94 | 31 | 21 |
| 16 | 763 | 764.44 | -1.44 | 1 | 21 |

Hits 1 to 4 are one run, 5 to 8 the next, and so on. Each run starts from the lock run's vctrl,
rails and reg12's cascode gate, with the pfd, the counter and the front end held in the operating
point and released by the logic after time 0, and its first hit about 32 ns in. The first hit
lies 7 LSB after a clock front and the hits step by 16.5 LSB, so ten fire odd fronts and six fire
even fronts. The even fronts carry the largest errors: their stop path differs from the odd
fronts' by one gate, and tapb8, 16 and 24 also drive the lock guard (signoff/pending).

## Use

| Command | What it does |
|---|---|
| `make typ` | the whole channel at the typical corner, 16 hits across the window in four runs of four, each code against its ideal |
| `make test` | the CI check: netlists, logic, the tests of the measurement code, `signoff run` on every configuration, and the pending list |

`make corners`, `make ripple`, `make power`, `make crossed`, `make crossed-sweep` and `make step-check` run the
longer records described in doc/simulation.rst.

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
