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
