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
| lock_time | at most 2 us | 0.56, 0.46, 1.16 us; unlocked | tt, fast, slow; slow_cold | `.ci/run` of commit 563fd0a on a clean clone |
| line_delay_error | +-0.5 % | +0.07, +0.03, -0.20, +0.57 % | tt, fast, slow, slow_cold | the same |
| line_mismatch | at most 3 LSB | 2.25 to 2.69 LSB over 10 seeds | tt | the same, and `signoff sim signoff/figdal.toml line_mc --corner tt` |
| ota_phase_margin | at least 60 deg | 84.1, 82.4, 85.0, 88.0 deg | tt, fast, slow, slow_cold | `.ci/run` of commit 563fd0a on a clean clone |
| ta_gain | 7.76 to 8.24, extracted | 7.98 on the schematic; 4.7; no conversion | tt; fast; slow | the same; not drawn yet |
| sweep_error_typ | at most 1.5 LSB | 3.75 LSB, all 16 hits converted | tt | the same |
| conversion_time | at most 25 ns | 21.3 ns | tt | the same |
| ripple_code_shift, power, seam_error | | not shown yet | | signoff/pending |

The typical sweep of that run, offset removed (code minus ideal):

| Hit | Code | Ideal | Error (LSB) | Hit | Code | Ideal | Error (LSB) |
|---|---|---|---|---|---|---|---|
| 1 | 761 | 764.75 | -3.75 | 9 | 897 | 896.75 | +0.25 |
| 2 | 11 | 13.25 | -2.25 | 10 | 144 | 145.25 | -1.25 |
| 3 | 286 | 285.75 | +0.25 | 11 | 419 | 417.75 | +1.25 |
| 4 | 559 | 558.25 | +0.75 | 12 | 692 | 690.25 | +1.75 |
| 5 | 829 | 830.75 | -1.75 | 13 | 965 | 962.75 | +2.25 |
| 6 | 78 | 79.25 | -1.25 | 14 | 212 | 211.25 | +0.75 |
| 7 | 352 | 351.75 | +0.25 | 15 | 484 | 483.75 | +0.25 |
| 8 | 626 | 624.25 | +1.75 | 16 | 757 | 756.25 | +0.75 |

Hits 1, 5, 9 and 13 open the four parallel runs. The first hit of a run sees the pfd's kick on
vctrl at the start of the run, and later hits drift as vddl_cnv sags with each conversion, which
is where the error is today.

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
