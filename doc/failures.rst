Design failures
===============

Each note gives what failed, the cause and the fix. The runs are the block benches named in
doc/simulation.rst, at tt unless a corner is named.

Coarse flag missed or four taps late
------------------------------------

The first tap_sense sampled hit_l onto an arm node through a weak PMOS gated by the polarity
signal, and set its flag through a two-NMOS stack. At 1.2 V the arm node charged in about
150 ps, so in the 32-tap bench each hit flagged a tap four stages late, flags came about 620 ps
after their tap, and two of four hits flagged nothing. tap_sense now clocks a true single-phase
flip-flop with the tap (through the polarity stage) and takes hit_l as its data, and freeze gates
that clock, so a flag is either set cleanly or not at all and holds until rearm.

Even and odd flags 88 ps apart
------------------------------

With equal sizes in the pass gate (even taps) and the railed inverter (odd taps), an odd tap's
flag came 88 ps after an even tap's for the same crossing, which is 3.6 LSB of alternating coarse
error. The tap inverter was widened to a balanced 1.3/0.42 um, the odd inverter's NMOS to 1.26 um
and the pass gate narrowed to 0.66 um. The two latencies now agree within 1.5 ps at tt.

Hit sampler of the range counter stopped half way
-------------------------------------------------

The first gray_counter sampled its count with static master-slave latches whose clock and its
complement overlapped on slow hit_l edges, and one output stopped near 0.85 V. The samplers are
now true single-phase flip-flops clocked by hit_l, like the counter stages, and the counter bench
reads every count right away from a clock edge.

Pulse width drifting in one recirculating loop
----------------------------------------------

A single loop that carried the residue eight times changed the pulse width by -11 ps per pass at
230 ps and +3 ps at 460 ps, which is a gain error of 10 to 20 %. ta_core now starts two matched
gated rings, one at each edge of res, and enables the replica line while they differ, so each
pass has the width of res plus a constant, and the gain comes from the pass count alone.

Enable pulses merging
---------------------

With a ring half-period of about 740 ps, a 414 ps residue left a gap of only 150 ps before the
next pass, and the enable pulses merged. The ring half-period was lengthened.

Bridged clock counted twice
---------------------------

An adc_bridge with separate low and high thresholds passes an unknown state during each edge,
and Icarus counted the clock on both edges. Its default 1 ns delay also shifted every logic
event. The bridges now have one threshold at vdd/2 and 1 ps delays, and the logic's own output
delay is a stated 300 ps.

Bracketed nets in a bridge vector
---------------------------------

XSPICE reads square brackets inside a bridge's node vector as a nested vector, so the channel
deck would not load. Nets that reach the bridges are named without brackets (fired_h32, fine_h0).

Residue pulse too short to reach the time amplifier
---------------------------------------------------

In the first whole-channel run the residue gate and its driver were standard-Vt devices of
0.84 and 1.68 um. At 1.2 V the 250 ps window between the delayed hit and the first flag gave a
runt of 0.42 V at the ta_core input, and no conversion started. The residue NAND and driver are
now low-Vt devices (2/0.35 and 6/0.35 um PMOS), and the same run gives a full 270 ps pulse.

Flag leaking high during a conversion
-------------------------------------

The flip-flop output of tap_sense holds its flag dynamically while freeze stops its clock. In the
first channel run an unflagged tap drifted high about 13 ns after the hit, before rearm. A weak
keeper pair (0.42/0.5 um) on the stored node now holds it and also speeds a late decision.

Front end frozen after the operating point
------------------------------------------

The operating point left some tap_sense flags set, so freeze was high from the start and the
front end never armed; nothing re-arms it before a first conversion. There is no clear at chip
reset yet (listed in signoff/pending). The channel benches start every flag clear and the wired
OR precharged with .ic, as they start vctrl at its locked value.

done before the fine code
-------------------------

done rose one inverter after the sampling strobe, and the fine thermometer settled 280 ps later,
so the hand-over register took a fine code of zero. done now follows the strobe through four more
inverters.

Time amplifier stuck in its run state
-------------------------------------

The run/idle state of ta_core was a bistable latch, and the operating point landed in the run
state. It is now a dynamic node pulled low by res and up by rearm, with a long-channel leaker that
holds it idle at DC, so the cell starts idle from a plain operating point.

Slow line at slow_cold and a DLL offset
---------------------------------------

With standard-Vt switches the line could not be shorter than 5.0 ns at slow_cold, so the delay
cell's switches are low-Vt. With equal input buffers on ref and fb, the slow t32 edge left the loop
settled at -1.1 %. The fb buffer's first stage now switches low to match the sharp clk_l edge, and
the loop settles at +0.27 % at tt. The pump runs at about 14 uA, because at 10 uA the loop gain
was about 0.1 per cycle and did not lock within 1.2 us. Both settings are tuned at tt, and slow and
slow_cold still do not lock.

Regulator rejection
-------------------

A single native follower on vddl_dll rejected only 28 dB of supply ripple at 10 MHz, against
29 dB in the budget. A third native device now cascodes that follower, with its gate filtered near
1 MHz, and the rejection is 41.6 dB (dll_reg bench at tt).

Lock time reported for a loop that had not locked
-------------------------------------------------

At slow_cold the lock deck printed the end of its last cycle outside 0.5 % as the lock time,
although the run ended unlocked. The deck now prints no lock time when its last cycle is outside
the band, so the row cannot pass on an unlocked run.

Enable pulses lost in the time amplifier
----------------------------------------

The first split ta_core drove en and en_b from a pass-transistor XOR and three inverters on the
1.2 V rail, and each enable drove 24 line switches. Standard-Vt PMOS give about 50 uA/um there, so
every stage of the chain took 100 to 150 ps and pulses under about 300 ps were lost: the first
of eight conversions in the ta bench finished and the line barely moved. The ring taps are now
read onto a static XOR and split into en and en_b on vdd, where the same devices are about three
times as fast. The first stage after the 1.2 V read has a weak PMOS so that a 1.2 V high turns
it off. Every pass now reaches the line (ta bench at tt, eight conversions).

Gated rails instead of per-stage switches
-----------------------------------------

One switch on a shared ground and one on a shared supply of the line would have left the enable
with two gates to drive. The shared rails held about 50 fF of source junction, and a stage kept
switching into that charge with the enable off, so the front ran on at about 165 ps a stage. The
line keeps one switch pair in each stage.

Passes alternating by 110 ps
----------------------------

Ring A is read one stage later than ring B, so at every pass the two tap chains carry opposite
edges. Any rise and fall mismatch in the chains shows as passes that alternate in width, and
with standard-Vt PMOS on 1.2 V the passes of a 400 ps residue alternated between 140 and 366 ps,
below what the enable can carry. Balanced PMOS and NMOS ratios in the enable chain and its move
to vdd bring the enable pulses to 227 to 287 ps for the same residue. Ring B also ran 18 ps a
half-period slower than ring A, because only ring B carried the pass clock; ring A now carries an
equal dummy load.

Idle latch set again between conversions
----------------------------------------

The eighth pass left the first counter stage's master high, and the reset between conversions
cleared the slave only, so the idle set stack still conducted and the next conversion stopped at
once with done 0.8 ns after start. The master is now cleared with the slave, and the keeper that
restores idle_b is 1 um wide, where a 0.42/1 um keeper needed about 3 ns.

Rearm as a runt
---------------

rearm was the AND of two slow RC edges, and the NAND that formed it never went below 0.48 V, so
rearm reached 0.45 V and the front end was never released. Both RC edges are now squared by two
inverters before the gate, and rearm is a 1.3 ns pulse ending about 10.7 ns after start.
