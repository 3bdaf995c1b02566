Design review
=============

The plan was reviewed before any circuit was drawn, a second reading of it added four cases, the
first circuit was reviewed as netlists and runs, the revised plan was read once more, and the
channel that converts at tt was reviewed as netlists and runs with its plan revised again. Each row
gives the failing case, its severity, the fix in this design and the run that covers it. A run
named here is part of ``make test`` unless the row says otherwise, and a row that says pending is
listed in signoff/pending.

Review of the plan
------------------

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
     - Odd taps are sampled through their complement, so the snapshot holds one run of 16 taps
       passed by the rising wave. edge_select sets exactly one stop flag, the one whose gate passed
       the stop edge, and figdal_code takes the front from it.
     - sweep, whose hits fire odd and even taps along the whole line after the rising and after the
       falling front.
   * - 2
     - blocker
     - A falling-edge counter copy read near the rising edge is 256 LSB wrong, and a counter reset
       straight from rst_n takes a random phase.
     - cnt_f is cnt_r registered on the falling edge, the counter reset is released synchronously by
       figdal_ctrl, and figdal_code picks cnt_f + 1, cnt_r or cnt_f by front index (1 to 8, 9 to 24,
       25 to 32), plus one.
     - sweep, whose first hit lies 5 ps before a rising front. The logic bench with releases in both
       halves of the period is pending.
   * - 3
     - major
     - The native follower loses about 0.1 V at slow_cold, so a 1.2 V rail there would need more gate
       than a 1.62 V supply gives.
     - vref_reg is 1.50 V, and the rails are about 1.20 V at tt and 1.09 V at slow_cold.
     - lock, which prints vddl_dll_v and vddl_cnv_v at every corner.
   * - 4
     - major
     - The conversion cells draw about 5.6 pC per hit. On a rail shared with the line, a practical
       decoupling capacitor lets the line drift by more than an LSB after each hit.
     - reg12 has two followers on one filtered gate, so vddl_dll feeds only the line and its tap
       buffers and vddl_cnv the conversion cells, with about 200 pF.
     - sweep and ripple print vddl_cnv_droop_mv and vddl_dll_droop_mv, power prints the droop at
       40 MHz.
   * - 5
     - major
     - Synchronising done, registering and then re-arming gave valid up to 28 ns after the hit, and
       hits 25 ns apart lost every second one.
     - done loads the hand-over register itself, ta_ctrl re-arms the front end by a self-timed pulse,
       and only the hand-over request crosses two flops.
     - sweep prints conversion_ns; power requires eight valid codes for eight hits 25 ns apart.
   * - 6
     - major
     - Released on a slow supply ramp, the DLL can settle at two periods.
     - figdal_ctrl holds the DLL at its shortest delay for 32 cycles after reset and releases it
       synchronously. A lock guard restarts it when t8 is high, or t16 high with t24 low, at a
       rising clock edge for four cycles in a row.
     - lock, with a 200 ns supply ramp and rst_n released at 75 % of vdd. The guard is exercised
       only by the logic bench, which is pending.
   * - 7
     - major
     - Hits 375 ps apart never reach taps 31 and 32 or the next front, and one lands on a code edge.
     - The sweep steps by 16.5 LSB from 5 ps before a rising front.
     - sweep.
   * - 8
     - blocker
     - A whole-channel run at 1 to 2 ps steps with gate-level logic costs too much for CI.
     - The logic runs from its RTL in Icarus in the sweep and ripple runs and as kit cells only in the
       power run. Steps are limited to 20 ps and checked by ``make step-check``.
     - doc/simulation.rst, which keeps the measured cost of every run.
   * - 9
     - major
     - A fixed trim step is 1.25 % at one corner and 0.25 % at another, so no single Rcal gives both
       range and resolution.
     - idac4's unit current comes from a device at vctrl, so it tracks the starve overdrive.
     - Pending: the trim bench at every corner and the density run that prints trim step and range.
   * - 10
     - major
     - Supply ripple reaches the code through the trim follower, the DAC and the regulator.
     - vrep has a MIM filter behind Rcal, idac4 is referred to vdd by its own mirror, and reg12
       filters its gate.
     - ripple at every corner.

Second reading of the plan
--------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 8 30 26 26

   * - No.
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - P1
     - major
     - The two-bit counter had no defined relation to the chip's 40 MHz range counter, so code 0
       could start at any quarter of the range after each power-up.
     - figdal_ctrl releases the counter four clocks after it samples rst_n high. The chip must
       release rst_n at a step of its range counter.
     - Rule in README. The wrap check belongs to the logic bench, which is pending.
   * - P2
     - major
     - Sweep hits four clocks apart always read the same count, so a stuck counter bit passed.
     - Sweep hits are five clocks and 16.5 LSB apart, so they visit all four counts, and the ideal
       code includes the count.
     - sweep, whose measurement test plants a stuck count bit.
   * - P3
     - major
     - Eight passes of the longest residue needed more than the planned 18 replica stages.
     - The gated line has 24 stages, and ring A starts one stage behind ring B so that a pass
       carries r - tau_rep plus a constant.
     - ta, which prints the stages used at the shortest and longest residue.
   * - P4
     - major
     - Ripple hits 37.5 ns apart all fire one tap, and with an early tap the line's accumulated
       ripple is hidden.
     - Ripple hits lie 3 ps before a rising front, so each fires tap 32 at the end of the line.
     - ripple.

Review of the first circuit
---------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 8 30 26 26

   * - No.
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - 11
     - blocker
     - Only the first hit of each run gave a code, because first_edge's wired OR was never
       precharged again after rearm; only a deck .ic had set it.
     - tap_sense and first_edge are replaced by tap_sample and edge_select. rearm and clear restore
       every latch and precharged node, clear comes from figdal_ctrl in reset and after eight busy
       cycles, and no deck sets a latch node.
     - sweep, four runs of four hits each, every hit converted.
   * - 12
     - blocker
     - The first codes spread from -2.75 to +3.25 LSB after the offset.
     - Findings 13 and 14.
     - sweep at tt.
   * - 13
     - blocker
     - The stop edge was a tap-clocked flip-flop's output and came up to 80 ps late near its
       decision point.
     - The samplers are clocked by the hit and the stop is the edge of tap j+2 itself, selected
       after the samplers settle.
     - sweep; the seam bench with hits 10, 3 and 0 ps either side of a tap transition is pending.
   * - 14
     - major
     - The ta gain was 10.1, with enable pulses 0.196 of the residue too wide from charge kept in
       stack and dynamic nodes.
     - Identical start cells, a static XOR from both rings' taps, static idle latch.
     - ta, four widths in both orders.
   * - 15
     - major
     - Unstarved rings had a 3.6 ns half-period on a 1.09 V rail, and a runt left idle at 0.75 V.
     - The rings are starved stages on vrep, with a start cell and three stages a half-period, and
       idle is a static latch cleared by clear and between conversions.
     - ta at tt. slow_cold and the runt case are pending.
   * - 16
     - major
     - The DLL settled at +1.12 % at slow and +6.21 % at slow_cold, with up and dn overlapping
       1.6 ns at 1.13 V.
     - Low-Vt pfd with a short reset, up and dn through identical shifters, pump current from a
       replica of the starve NMOS.
     - lock at every corner; the pump bench benches/dll_pump.sp at slow_cold is run outside CI.
   * - 17
     - major
     - Stage 1 was 148.5 ps and stage 32 112.2 ps against 195, from unequal tap loads.
     - An input and an end dummy, one tap_sample on every tap t0 to t32, and the lock guard on the
       samplers' complements.
     - lock prints t1 - t0 and t32 - t0; line_mc with the real loads is pending.
   * - 18
     - major
     - idac4's NMOS high-side switches gave no trim at slow_cold.
     - Pending: PMOS switches or steering.
     - Pending: trim bench at every corner.
   * - 19
     - major
     - Block benches held the rail and vrep at typical values and fed vbuf ideally.
     - The ta bench takes its rail from reg12 and vrep through ota5t and idac4 from a held vctrl.
       The lock-point source for ta and line_mc is pending.
     - ta, lock.
   * - 20
     - major
     - A whole-channel run of 2,240 MOSFETs at 5 ps cost about 10 s of one core per simulated ns.
     - Step limit 20 ps, hits split over four parallel runs.
     - doc/simulation.rst. The channel has about 2,125 MOSFETs, over the 1,700 of the plan, which
       is pending.
   * - 21
     - minor
     - vddl_cnv drooped 33 mV per conversion from en and en_b switching 220 fF nine times.
     - The enable chain runs on vdd.
     - ta prints droop_mv; sweep prints vddl_cnv_droop_mv.
   * - 22
     - minor
     - valid came 22.8 to 24.0 ns after the hit because done took 12.3 ns.
     - Starved rings bring done to about 7 ns after the hit.
     - sweep prints conversion_ns.

Review of the revised plan
--------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 8 30 26 26

   * - No.
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - 23
     - blocker
     - With the pfd on clk_l and t32, an input dummy would sit inside the locked period.
     - The pfd compares tapb0 with tapb32, the outputs of identical samplers on t0 and t32, with
       equal loads: tapb0 carries a stand-in of the stop gate and the same 4 fF wire estimate as
       tapb32 (without the wire the channel's loop settled 40 ps short, doc/failures.rst).
     - lock prints t1 - t0 and t32 - t0; the sweep's codes show the channel's line.
   * - 24
     - blocker
     - Single-rail samplers resolving in turn made sel(k) high for about 26 ps each and let a stop
       gate pass an edge already gone.
     - Dual-rail samplers, both outputs high until decided on the active-low nodes, sel(k) formed
       from q(k-1) and qb(k), and the front from the stop flag.
     - sweep; the seam bench is pending.
   * - 25
     - major
     - A residue of (390, 586] ps would use 16 to 24 stages of a 24-stage line.
     - Ring A runs one stage behind ring B, so a pass carries r - tau_rep plus a constant.
     - ta prints stages_min and stages_max.
   * - 26
     - major
     - A hit already high when the front end was released was converted 41 LSB late.
     - A ready latch in edge_select arms the front end only while hit_l is low, and figdal_code
       marks a conversion with no single stop flag as missed.
     - Pending: the release case of the seam bench and the logic bench.
   * - 27
     - major
     - The budgets of 2, 15 and 200 minutes could not all be met at 1.3 ms per MOSFET and ns.
     - Lock runs stop once settled, hits are split over parallel runs, and the sign-off run is
       budgeted at 320 core-minutes and 60 minutes of wall time.
     - doc/simulation.rst.

Review of the channel that converts at tt
-----------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 8 30 26 26

   * - No.
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - 28
     - major
     - The sweep stepped 16.5 LSB from a front, so all 16 hits fired odd fronts, and tapb8, 16
       and 24 carried the lock guard's shifters.
     - The sweep's first hit sits 7 LSB after the clock front, so its fine position crosses a
       stage boundary halfway and the hits fire fronts of both parities. Equal tap-copy loads are
       not built yet.
     - sweep, whose command log prints each code's front and fine count; the tap copies are pending
       (front_end_tap_loads).
   * - 29
     - major
     - At slow_cold the pump's down current exceeded its up current by 6 to 7 % and its idle
       current loaded vbuf, so the DLL settled at +0.58 %.
     - cp holds a replica of its switched branch at vctrl with an error amplifier of its own, and
       its idle current goes to the replica's node. Source and sink have equal widths.
     - lock at every corner; pump (zero-charge phase within 10 ps), cp_match (within 1 %) and
       pfd_static at every corner, rows of the project's own; the planted fault
       pump_up_switch_wide.
   * - 30
     - blocker
     - The channel runs at fast and slow_cold stopped in their transient operating point, because
       released pfd nodes had no DC path at -40 C.
     - Every output of the logic that holds a block is low while held, so the pfd, the counter,
       the front end and the pump's pull-up enter the operating point held and are released after
       time 0; the pfd's nodes are static gates; the plain operating point converges.
     - sweep and ripple at fast and slow_cold; pfd_static, which tips a latch's balance before it
       judges a node, and the planted fault pfd_yu_keeper_missing.
   * - 31
     - blocker
     - Against the DLL stage the fine slope gave a gain of 9.36, and the gated replica stage ran at
       0.82 to 1.71 times the DLL stage over corners.
     - Not repaired. One attempt with rail switches in delay_cell is recorded in
       doc/failures.rst.
     - ta at every corner; pending (ta_gain).
   * - 32
     - major
     - idac4 was not monotonic, could only speed the replica up, and reached 2 mV at slow and
       slow_cold.
     - Not repaired; a bipolar DAC was tried and missed the step and range (doc/failures.rst).
     - pending (trim_corners).
   * - 33
     - major
     - The power run printed one total of 2.75 mW, of which about 0.9 mW was not located.
     - Not repaired; the power bench does not meter blocks yet.
     - pending (power, power_metering).
   * - 34
     - blocker
     - The channel run had 2,140 MOSFETs, spent 100 ns settling from its operating point, and each
       lock run inside a channel bench took 6 to 8 minutes.
     - Channel runs start from the lock run's vctrl, rails and reg12's cascode gate with the first
       hit 30 ns in, and the lock run inside a channel bench loads 28 taps with the samplers' tap
       buffers alone. The MOSFET count is not reduced yet.
     - doc/simulation.rst; pending (mosfet_budget, simulation_budget).
   * - 35
     - major
     - edge_select.sch and ta_core.sch are flat sheets written by a program that is not committed.
     - Not repaired.
     - pending (sheets_from_slices).
   * - 36
     - blocker
     - A shared gated rail keeps about 80 % of a stage's speed through a gap, so a pass carries
       w + 0.8 (781 ps - w).
     - Not repaired; the attempt with rail switches in delay_cell drifted 16 to 50 mV/ns when held
       (doc/failures.rst).
     - pending (ta_gain).
   * - 37
     - blocker
     - Replica error of about 36 % against a trim of 10.5 %, with the follower offset outside the
       loop and the pump's idle current on vbuf.
     - The line's starve bias takes vbuf, so the follower offset is inside the loop, and the pump's
       idle current no longer touches vbuf. The trim is not rebuilt.
     - lock and ota at every corner; pending (trim_corners, ta_gain).
   * - 38
     - major
     - tapb8, 16 and 24 also feed the guard and tapb32 the pfd, so fronts 6, 14, 22 and 30 stop
       10 to 30 ps late.
     - Not repaired in the channel; an attempt in a development branch is recorded in
       doc/failures.rst.
     - pending (front_end_tap_loads).
   * - 39
     - major
     - The device and run budgets did not close (about 2,000 MOSFETs, sign-off about 450
       core-minutes).
     - As for finding 34.
     - doc/simulation.rst; pending (mosfet_budget, simulation_budget).
   * - 40
     - major
     - Every uA on a regulated rail costs 1.8 V at the pin, so the blocks' shares came to about
       1.5 mW before the unlocated 0.9 mW.
     - Not repaired.
     - pending (power).
   * - 41
     - major
     - No document named the untrimmed trim code. With trim[3:0] = 0000 the typical sweep fails
       1.5 LSB, and at ff, 125 C, 1.98 V it fails 3 LSB.
     - README names code 1000 as untrimmed. At code 1000 the sweep at ff, 125 C, 1.98 V still
       fails 3 LSB with hits 15.37 LSB apart.
     - pending (sweep_error, crossed_corners).

Departures from the plan
------------------------

reg12 keeps its two native followers on one filtered gate, and adds a shunt loop on vddl_cnv. The
plan's follower alone let vddl_cnv fall by about 40 mV along a 140 ns exponential whenever hits
came at tens of MHz, because a follower's gate-source drop grows with the logarithm of its
current, and the time amplifier moved by about 3 LSB for 40 mV (doc/failures.rst, "Fine code
drifting with the hit rate"). The loop holds vddl_cnv near vddl_dll: a low-Vt PMOS from vddl_cnv,
biased against a matched diode on vddl_dll through equal res_high_po resistors, drives the gate
of an NMOS shunt, so the follower's current stays fixed and the shunt gives up what the
conversions take. It adds three MOSFETs and two resistors, costs the standing current of a
follower two thirds the width of the line follower, and replaces the vddl_cnv bleeder.

