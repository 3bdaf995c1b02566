Design review
=============

The plan was reviewed before any circuit was drawn, and a second reading of it added four cases.
Each row gives the failing case, its severity, the fix in this design and the run that covers it.
A run named here is part of ``make test`` unless the row says otherwise.

.. list-table::
   :header-rows: 1
   :widths: 4 8 30 26 26

   * - No.
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - 1
     - blocker
     - Both clock edges travel the line 16 stages apart, so taps k and k+16 switch together and a hit
       at 1.000 ns and one at 4.125 ns gave the same flags. Flags kept setting after the stop.
     - tap_sense flags only the rising wave (rise at even taps, fall at odd taps, chosen by its pol
       pin). The residue edge freezes all flags and figdal_code takes the earliest flag in cyclic order.
     - sweep, whose hits fire odd and even taps along the whole line, after the rising and after the
       falling front.
   * - 2
     - blocker
     - A falling-edge counter copy read near the rising edge is 256 LSB wrong, and a counter reset
       straight from rst_n takes a random phase.
     - cnt_f is cnt_r registered on the falling edge, the counter reset is released synchronously by
       figdal_ctrl, and figdal_code picks cnt_f + 1, cnt_r or cnt_f by fired index (1 to 8, 9 to 24,
       25 to 32), plus one.
     - sweep, whose first hit lies 5 ps before a rising front. The logic bench with releases in both
       halves of the period is not built yet and is listed in signoff/pending.
   * - 3
     - major
     - The native follower loses about 0.1 V at slow_cold, so a 1.2 V rail there would need more gate
       than a 1.62 V supply gives.
     - vref_reg is 1.50 V, and the rails are about 1.20 V at tt and 1.09 V at slow_cold. Every timing
       block is checked at 1.09 V.
     - lock, which prints vddl_dll_v and vddl_cnv_v at every corner.
   * - 4
     - major
     - The conversion cells draw about 5.6 pC per hit. On a rail shared with the line, a practical
       decoupling capacitor lets the line drift by more than an LSB after each hit.
     - reg12 has two followers on one filtered gate, so vddl_dll feeds only the line and vddl_cnv the
       conversion cells, with about 200 pF.
     - sweep and ripple, which print vddl_cnv_droop_mv and vddl_dll_droop_mv.
   * - 5
     - major
     - Synchronising done, registering and then re-arming gave valid up to 28 ns after the hit, and
       hits 25 ns apart lost every second one.
     - done loads the hand-over register itself, ta_core re-arms the front end by a self-timed pulse,
       and only the hand-over request crosses two flops, so valid comes at most 22 ns after the hit.
     - sweep, which prints conversion_ns. The power run, which is to require eight valids for eight
       hits 25 ns apart, is not built yet.
   * - 6
     - major
     - Released on a slow supply ramp, the DLL can settle at two periods.
     - figdal_ctrl holds the DLL at its shortest delay for 32 cycles after reset and releases it
       synchronously. A lock guard restarts it when tap8 is high, or tap16 high with tap24 low, at a
       rising clock edge for four cycles in a row.
     - lock, with a 200 ns supply ramp. The guard is exercised only by the logic bench, which is
       not built yet.
   * - 7
     - major
     - Hits 375 ps apart never reach taps 31 and 32 or the next front, and one lands on a code edge.
     - The sweep steps by 16.5 LSB from 5 ps before a rising front.
     - sweep.
   * - 8
     - blocker
     - A whole-channel run at 1 to 2 ps steps with gate-level logic costs too much for CI.
     - The logic runs from its RTL in Icarus in the sweep and ripple runs. Steps are limited and
       checked once against 1 ps by ``make step-check``.
     - doc/simulation.rst, which keeps the measured cost of every run.
   * - 9
     - major
     - A fixed trim step is 1.25 % at one corner and 0.25 % at another, so no single Rcal gives both
       range and resolution.
     - idac4's unit current comes from a device at vctrl, so it tracks the starve overdrive.
     - benches/ta_idac.sp at tt. The density run that prints trim step and range per corner is not
       built yet.
   * - 10
     - major
     - Supply ripple reaches the code through the trim follower, the DAC and the regulator.
     - vrep has a MIM filter behind Rcal, idac4 is referred to vdd by its own mirror, and reg12
       filters its gate.
     - ripple at every corner.
   * - 11
     - major
     - The two-bit counter had no defined relation to the chip's 40 MHz range counter, so code 0
       could start at any quarter of the range after each power-up.
     - figdal_ctrl releases the counter four clocks after it samples rst_n high, so count 0 starts
       one range step after the rising clk edge at which rst_n is released. The chip must release
       rst_n at a step of its range counter.
     - Rule in the datasheet. The wrap is to be checked by the logic bench, which is not built yet.
   * - 12
     - major
     - Sweep hits four clocks apart always read the same count, so a stuck counter bit passed.
     - Sweep hits are five clocks and 16.5 LSB apart, so they visit all four counts, and the ideal
       code includes the count.
     - sweep, whose measurement test plants a stuck count bit.
   * - 13
     - major
     - With r0 and the arming time near 150 ps each, eight passes of the longest residue need about
       20 replica stages, more than the planned 18.
     - ta_core has 24 replica stages and a 24-bit thermometer. The model's clip is to follow the
       same length when the model is written.
     - sweep. The model is not built yet.
   * - 14
     - major
     - Ripple hits 37.5 ns apart all fire one tap, and with an early tap the line's accumulated
       ripple is hidden.
     - Ripple hits lie 3 ps before a rising front, so each fires tap 32 at the end of the line.
     - ripple.
