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

@RESULTS@

## Use

| Command | What it does |
|---|---|
| `make typ` | the whole channel at the typical corner, 16 hits across the window, each code against its ideal |
| `make test` | the CI check: netlists, logic, the tests of the measurement code, `signoff run` on every configuration, and the pending list |

`make corners`, `make ripple` and `make step-check` run the longer records described in
doc/simulation.rst.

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
