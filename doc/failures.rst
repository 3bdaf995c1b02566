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

The operating point left some of the old tap_sense flags set, so the front end never armed, and
the first channel decks started it idle by .ic. tap_sense and first_edge are gone. clear from
figdal_ctrl now returns the samplers, edge_select and ta_ctrl to idle in reset and after eight
busy cycles, and the channel decks impose nothing but vctrl and the logic's released state.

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

Sampler node drifting after the decision
----------------------------------------

In the first tap_sample the losing side floated once its input device turned off, and drifted
about 0.17 V/ns. A weak always-on device between the two internal nodes now holds it. The
latch and the tap buffer use low-Vt devices, because standard-Vt devices on 1.2 V pass only
about 0.5 uA/um at 0.6 V of gate drive and left mid-rail nodes almost undriven.

Even and odd samplers 90 ps apart
---------------------------------

A sampler compares tapb with its own inverted copy, which cross near 0.95 V for a falling tap
and near 0.2 V for a rising one, and the rising tap edges are slower (about 240 ps from 20 to
80 % against 155 ps). Even and odd samplers therefore decide about 90 ps apart, and the front
windows alternate between about 100 and 290 ps. The code stays right, because the stop moves
with the front, but the residue range widens to about (300, 680] ps. This is open.

Residue 700 ps longer than the tap interval
-------------------------------------------

edge_select's stop runs through the tap buffer, a stop gate, its flag latch and the odd or even
stop node before the output NAND, about 725 ps from the tap, while start leaves the busy latch
through one NAND. In the first whole sweep of this front end every residue reached ta_core at
1,070 to 1,290 ps, the passes filled the half-period, the gated line ran to its end, and every
code was a multiple of eight (4.25 LSB at tt). Ring A now starts four replica stages behind
start instead of none, which places the residue between about 11 and 20 stages in the ta
bench. A matched start path in edge_select would be the better fix and is open.

Operating point taking six minutes
----------------------------------

On the whole channel, ngspice's gmin stepping and source stepping both failed, each after
minutes, before its transient operating point succeeded. The channel and power decks now ask
for the transient operating point straight away.

Lock run reported as failed
---------------------------

The lock deck stops and resumes its transient, and ngspice then prints doAnalyses lines that
are no error. channel.tcl took any doAnalyses line for a failed run; it now looks only for
errors and aborted simulations.

Rail sag with the hit rate
--------------------------

vddl_cnv comes from a native follower carrying about 30 uA of bleeder current. Conversions at
40 MHz add about 60 uA on average, and the follower's output resistance near 700 ohm lets the
rail fall about 40 mV over 100 ns. The replica stages slow with it, so in the ta bench the same
residue read 3 stages lower at the end of eight conversions than at the start. This is open and
listed in signoff/pending.

DLL line rising and falling stages unequal
------------------------------------------

With one tap_sample on every tap, the line's rising edges are slower than its falling ones:
stages alternate between 187 and 204 ps at tt and 171 and 221 ps at slow_cold. Narrowing the
delay cell's NMOS switch from 2.5 to 2.0 um balanced a short test line but made the cell 3.5 %
faster, and the cell was left as it is while the replica stages were designed from it. This is
open.

Pump charge into vctrl
----------------------

In each steering pair of the pump, the charge on the current source's node went to vctrl when
the switch to vctrl closed last. The vctrl switch now acts one stage before the vbuf switch, so
that charge goes to vbuf, and the zero-charge phase moved by about 60 ps to +5.9 ps at tt. At
slow_cold the first pump's mirror ran out of headroom (+106 ps); a wide low-Vt mirror brings it
to about +31 ps, which still leaves the loop at +0.58 %.

Fine code drifting with the hit rate
------------------------------------

In the typical sweep of the clean-clone ``.ci/run`` of commit 563fd0a (four runs of four hits,
31.6 ns apart) the code error rose by up to 4.5 LSB from the first hit of a run to its last. vddl_cnv came from a native follower with a
30 uA bleeder: each conversion draws about 2.2 pC, so at this hit rate the follower's current
rose about threefold, its gate-source drop by about 40 mV, and with 200 pF of decoupling the
rail fell along a 140 ns exponential through every run. The time amplifier follows its rail
closely: a development run of the ta bench at ref_scale 0.9733 (vddl about 40 mV lower) gave a
replica stage 7 % slower and every fine count 3 lower than the same run at 1.0. reg12 now holds vddl_cnv near vddl_dll with a shunt
loop: a low-Vt PMOS from vddl_cnv, biased against a matched diode on vddl_dll, drives a resistor
and the gate of an NMOS shunt, so the follower carries a steady current whatever the hit rate
and the shunt gives up what the conversions take. A development deck that loaded reg12 with
current pulses of ten 2.2 pC conversions (current sources as loads, so it is not kept as a
bench) gave a rail that moved 1.6 mV at tt and 3.9 mV at slow_cold before each conversion,
against about 50 mV before, and a 50 uA step that settled without overshoot at tt, fast and
slow_cold. The channel's own proof is the typical sweep of the clean-clone ``.ci/run`` of
commit fe99c20, whose vddl_cnv stayed within 2.5 mV at its sixteen hits (README).

Fine line running to its end
----------------------------

With ring A four replica stages behind start and the shunt loop in reg12, development copies of
the typical sweep (fine counts recorded per code in parts.txt by the channel bench's logic) read
fine counts from 14 to 24, and the four hits whose residue was longest all read 24, the end of
the line; the first such sweep, ``signoff sim signoff/figdal.toml sweep --corner tt`` with
its lock run, gave 2.8 LSB with its worst hit there. Ring A now
starts six replica stages behind start and is read at its first stage like ring B, a net shift
of one replica stage, which moves every count down by eight.

Ring A running free
-------------------

The first try at that shift added a fifth start stage. Five inverting stages leave ring A's
trigger high while start is low, so ring A ran at idle, the enable toggled before every hit and
a development run of the ta bench read 22 for every residue. An even number of start stages (six) with ring A read one
stage earlier, its literals swapped, keeps the trigger low at idle.

DLL kicked at the start of every channel run
--------------------------------------------

Every channel run that starts from the lock run's vctrl saw vctrl rise about 22 mV in its first
0.4 ns and creep back over hundreds of ns, which left the coarse taps off by up to about 45 ps
during the hits of the typical sweep of the ``.ci/run`` of commit fe99c20. Two off low-Vt leakers
on the pfd's arming nodes did not remove it. The cause was in the bench: the logic starts
released, but d_cosim sends its first output event one logic delay (300 ps) after time 0, and
until then the bridge on hold_n reads low, so the pump's start-up pull-up (XM19 of cp, which
holds vctrl at vdd while the DLL is held) ran for 0.4 ns from the operating point. A development
copy of the deck that saved hold_n, the pump's nodes and vctrl showed it (build/work, not
committed). The channel deck now holds the logic's released state on hold_n from the operating
point for the first nanosecond, through a digital OR in front of the bridge; vctrl then stays at
the lock value to within 0.5 mV over the first 2 ns. The typical sweep in a development copy of
the channel bench (vctrl fixed at the lock run's 0.9516 V, taps saved) went from 2.0 to 1.69 LSB.

Line 40 ps short in the channel, exact in the lock run
------------------------------------------------------

With the kick gone, the channel's loop still settled with t32 - t0 at 6,206 to 6,211 ps (with
and without hits, from taps saved in development copies of the channel deck), while the lock
deck settles at 6,255 ps; the coarse error then grew by about 1.4 ps a tap across the line. The
lock deck with the real idac4 on vbuf in place of its capacitor still settled at 6,247 ps, so
the trim DAC's load on the follower was not the cause. The loop aligns tapb32 with the next
tapb0, so the line's delay is the period plus the difference of the two buffered copies'
delays: tapb32 carried the 4 fF wire estimate that every tapb has, and tapb0 did not. tapb0 now
carries the same estimate beside its stand-in stop gate; the loop settles at 6,247 to 6,250 ps
and the development sweep gave 1.31 LSB, with the errors flat across the window (-0.31 to +0.69
LSB except the first hit of one run, -1.31 LSB at 67 ns, while the line was still about 30 ps
long after the start).

Line still settling at the first hits
-------------------------------------

From the operating point, with the clock still, vddl_dll sits about 70 mV above its running
level (1.267 against 1.193 V at tt), so after the clock starts the line first runs fast, then
about 60 ps long at 40 ns, and comes back within 5 ps of the period only after about 100 ns.
With the first hit 60 ns in, the first hit of each run met a line up to about 35 ps long. The
sweep and ripple runs now place their first hit 100 ns in; the power run keeps 60 ns, as it
only needs settled rails. The development sweep then gave 0.56 LSB, every error between -0.44
and +0.56 LSB.

Rearm a runt at slow
--------------------

At slow (ss, 125 C, 1.62 V) a development copy of the sweep, started from the lock run's vctrl of
1.0900 V, converted only the first and the last hit of each run: ta_ctrl's rearm pulse, the
overlap of two RC-delayed copies of done, was 1.28 ns wide at tt but only 0.35 ns at slow and
peaked at 0.94 V, so the front end stayed busy until the logic's watchdog cleared it about 50 ns
later. The RC that ends the window (R3) went from 90 to 160 um of res_high_po; the same copy
then converted all sixteen hits at slow with an error of 1.38 LSB and a longest conversion of
23.3 ns, and the typical codes did not move. In the sweep of the ``.ci/run`` of commit 437cb0c the
pulse reaches the rail and is 4.6 ns wide at tt and 5.0 ns at slow (1.28 ns before at tt), so the
front end is armed again about 15 ns after a hit at tt and 19 ns at slow, inside the 25 ns of the
40 MHz hit rate.

Replica stage fast at trim code 8, and a time amplifier gain of 8.76
--------------------------------------------------------------------

With vddl_cnv held near vddl_dll, a development run of the ta bench (with the DLL line running on
vddl_dll) gave a ring stage of 177 ps at code 8 against the line's 195.3 ps, and the gated line
advanced about 1.1 stages per LSB of residue. Four attempts at ta_gain (limit 7.76 to 8.24), each
a development copy of the ta bench at tt with the deck of the ``.ci/run`` of commit fe99c20 and
only ta_core (or the trim pins) changed:

1. Replica starve devices narrowed to 0.9 of delay_cell's: ring stage 183 ps, gain 8.76 (the
   ``.ci/run`` of commit fe99c20), because the replica's small inverter shares the limit with its
   starve devices. Trim codes 0 and 4 gave ring stages of 186.6 and 183.9 ps, so the trim moves
   the stage by only about 2 % over half its range.
2. Enable drivers on vddl instead of vdd, so that the line's switches see the rings' gate drive:
   gain 7.74, but the line then moves two stages per pass whatever the residue (fine counts 9, 12,
   17 and 17 for residues of 1,093 to 1,272 ps, fit residual 28 ps): the first stage of each pass
   switched about 190 ps after the enable rose, as from rest, so a stage left part way at the end
   of a pass did not keep its progress.
3. Inverter and switches of the stage doubled, starve unchanged: gain 9.21, fit residual 15 ps.
4. The doubled stage with starve devices at 0.7 and 0.5 of delay_cell's: the rings slow to 208
   and 245 ps, and the front no longer reaches the first line stage for the shorter residues
   (counts of 0).

None is kept; the committed ta_core is attempt 1. The stage needs a redesign in which the starve
devices set the delay (so that the trim has its range) and the gated line keeps a stage's
progress between passes; ta_gain stays pending with 8.76 as its best figure.

Operating point lost at slow_cold with hold_n released
------------------------------------------------------

Holding the logic's released state on hold_n from the operating point (the repair of the start-up
kick above) left the channel's second transient operating point (the one after the logic's first
outputs) failing at slow_cold with 'timestep too small', as it already failed at fast; before, at
slow_cold the run reached its transient and converted no hit. In the ``.ci/run`` of commit
437cb0c the sweep and ripple runs at slow_cold stopped there. Development copies of that run's
deck, run for 3 ns: with the bridge as before, the operating point converged and vctrl rose 10.5
mV in the first 0.5 ns; with the released state applied 1 ps after time 0 instead of from the
operating point, it converged and vctrl rose 2.8 mV. The channel deck still holds the released
state from the operating point; moving it to 1 ps after time 0 and running the corners again is
on signoff/pending.

The repair enters the operating point with every state-holding block held instead. Each output
of figdal_ctrl that holds a block is active low or idle low (hold_n for the pfd, count_rst_n for
the counter, clear_n for the front end and the time amplifier, dll_start for the pump's pull-up,
which now has a pin of its own), so the bridges' low level before the logic's first event is the
held state. The bench's logic starts at the end of its hold and releases the pfd at the first
clock edge (1.4 ns at tt) with the pull-up off, and clear_n rises two cycles later. In a
development sweep at tt (commit 6cffdf4, the pump before its replica bias) vctrl moved by 0.1 mV
in the first 3 ns, against the 22 mV kick of the earlier bench.


Pump up current below its down current at slow_cold
---------------------------------------------------

The earlier pump mirrored its up current from a copy of the sink and steered its idle current
into vbuf. At slow_cold the down current exceeded the up current by 6 to 7 %, because source and
sink worked at different drain voltages and the sink had been widened to fit tt, and vbuf sat 14
to 21 mV below vctrl, so the up switch's source node took charge from vctrl at each turn-on. The
lock run settled at +0.56 to +0.58 %. cp now holds a replica of the switched branch (source, both
switches held on, sink) at vctrl with an error amplifier on the source gate, and the steered-off
current goes to the replica's node (vidle), never to vbuf. No width differs between the switched
branch and its replica. In the cp_match bench up and down agree within 0.63 % at tt, 0.25 % at
fast and 1.6 % at slow over 0.85 to 1.2 V of vctrl. At slow_cold they agree within 0.75 % up to
the lock point of 1.11 V, but the source runs out of headroom above it (1.5 % at 1.15 V).

Up switch cutting its own pulse
-------------------------------

With the replica bias in place, the pump bench still gave +13.3 ps at tt and +29.5 ps at
slow_cold (vctrl 0.95 and 1.10 V). The up switch is a PMOS whose source sits near vctrl, so it
conducts only once its gate has fallen to about 0.5 V, late in an edge that the 4 um switch
slowed, and the up pulse lost time at both ends. The three PMOS switches (up, idle and the
replica's) went to 1.5 um, which gave +4.8 and +9.7 ps, and then to 1 um, which gave +2.0 and
-3.4 ps. The replica's switch must keep the up switch's width, so the cost falls on the current
match at the top of the slow_cold range above.

pfd nodes with no DC path
-------------------------

The pfd's evaluate and arming nodes (xu, yu, xd, yd, xa, ya) were dynamic. With hold_n high they
floated in some static input states (yu with ref high, xa with ref low), and at -40 C the
operating point stopped with 'timestep too small'. Each of them is now a static gate. xu, xd and
xa take a feedback pull-up from yu, yd or ya beside their input PMOS and a weak pull-down
(two 0.42/1 um NMOS) gated by the same node and by the inverted input, so in the hold state
they form a latch with the next node. The weak pull-down races the evaluation of the next node
at each input edge and must stay far weaker than the evaluate pair. yu, yd and ya take a pull-up
through the inverted input and their own output (up, dn or armed), and a pull-down from that
output beside the input NMOS, so they hold their level without contention. fbi carries dummy
gates for the two that the arming keeper adds to refi.

pfd operating point on a latch's balance
----------------------------------------

At ss, -40 C and 1.62 V with low passives, and at ff, 125 C and 1.98 V, pfd_static counted four
nodes at mid-rail with hold_n released and both inputs high: yu and yd at 0.67 V, up and dn at
0.67 V and rst at 0.46 V. The operating point had settled on the unstable balance of the up and
dn latches, which the static pfd holds by design. A transient from that point stays there, but a
charge of 0.2 fC into yu tips it within a few ns (up low, dn high, rst low). Driven there from
its held state through real edges, the pfd reaches a defined state at every one of the four
locked corners and at ss, -40 C, 1.62 V with low passives, with the same up and dn levels as at
tt at every sampled time. The pfd was left as it is.

The bench now runs a 60 ns transient from each operating point and puts 0.06 fC into each of the
twelve judged nodes at 1 ns and again at 31 ns. The first charge tips a balance. A node counts as
floating when it ends between 10 and 90 % of vddl, or when the second charge leaves it more than
2 mV from where it was just before. Driven nodes keep less than 0.11 mV at all ten corners, and a
copy of the pfd without the keeper of yu reads a floating yu at slow_cold, where it rests at
0.81 V. That copy is the planted fault tests/faults/pfd_yu_keeper_missing.patch. At tt, fast and
slow the bench does not count it. At tt, leakage through the off PMOS holds yu at the rail.

Lock guard restart at slow and slow_cold
----------------------------------------

At slow and slow_cold the lock runs of commit f92b2bb locked in 0.99 and 0.91 us, but only after
the lock guard had restarted the DLL once (vctrl back at the rail around cycle 32). A development
copy of the slow_cold lock deck, run to 650 ns with its waveforms written (build/work, not
committed), showed two causes. vbuf, which now starves the line, only starts to rise once the
regulated rail is up and slews at about 13 V/us, so it had reached 1.31 V when hold_n rose at
365 ns and the line left its hold slower than its shortest delay. Above about 1.25 V of vctrl at
a 1.62 V supply the pump's replica can't reach vctrl, so vidle fell to 0.25 to 0.63 V and the
error amplifier drove pg to 0.06 V, and until it recovers the up current is not matched to the
down current. Both are confined to the acquisition from the rail; the settled loop is not
affected. The restart costs about 0.4 us of lock time.

Transient operating point running on
------------------------------------

With the replica-biased pump and the static pfd merged, every channel run of a development sweep
(tt and slow_cold, commit 32c0687) stayed in its transient operating point (``optran 0 0 0 100n
10u 0``) for over 20 minutes of one core without finishing, where the same deck with the earlier
pump had left it within about a minute. The plain operating point of the same deck converged by
dynamic gmin stepping within a few seconds, now that the pfd, the counter and the front end enter
it held, and a 20 ns run from it showed vctrl within 1.7 mV and the pump's replica node settling
after the release. The channel and power decks take the plain operating point. Which node kept the
transient operating point from settling was not found.

Time amplifier stage with rail switches, not adopted
----------------------------------------------------

A development branch put a switch on each rail of delay_cell, between the starve devices and the
inverter, so that the gated line could be delay_cell itself. The figures below come from that
branch's stage, lock, trim and line_mc benches run through ``signoff sim`` at the corner named;
the branch is not part of the repository. The switches set the delay as much
as the starve devices do: at tt (vctrl 0.9516 V) switches of 40/0.35 and 20/0.15 um gave a stage
of 130 ps, 8/0.35 and 3/0.15 um 197 ps, and with the narrow pair slow_cold could not lock (vctrl at
the rail, line 21 % long). With 20/0.35 and 6/0.15 um the DLL locked at every corner it was run
at, but rise and fall at tt were 214 and 189 ps, and line_mc rose to 3.24 to 3.59 LSB against 3 LSB.
A stage held at mid-rail drifted 16 to 50 mV/ns and stepped by 140 to 400 mV as the enable edges
coupled into the floating source nodes; the 8/0.35 and 3/0.15 um pair held within 1 mV. The stage
against the DLL stage before trim was 1.004, 0.938 and 0.972 at tt, fast and slow_cold, which meets
the 5 % budget. The rebuilt ta_core was never simulated, so this attempt gives no ta_gain figure.
The switch must sit where its junctions are not charged from the inverter at each edge (for
example outside the starve devices), and rise and fall must be balanced again before the line
can carry it.

Bipolar trim DAC, not adopted
-----------------------------

In the same branch idac4 first added (code - 8) unit currents through Rcal to vbuf. The replica
stage does not follow vrep linearly, so at tt the steps ran from 2.68 % of the stage at code 0 to
0.89 % at code 15. A current-domain version, which adds unit currents to a starve-type reference
diode whose voltage is vrep, gave 1.90 % to 0.85 % at tt, and over corners the largest step spread
from 2.68 % at fast to 0.56 % at slow_cold (range 3.5 % slower and 1.8 % faster there), against a
step of at most 1.5 % and a range of 6 % either way. A unit's share must follow the corner's delay
sensitivity, which a fixed reference does not give.

Lean edge_select, not adopted
-----------------------------

A development branch (its seam and lock benches through ``signoff sim``, not part of the
repository) redrew edge_select around one slice of seven MOSFETs (a stacked stop gate of
three low-Vt PMOS on qn(k-1), qbn(k) and the edge of tapb(k+2), a weak hold and a flag), 317
MOSFETs against 492, with a start path copied from an even front's stop path, and every tap copy
driving its stop gate and one load of the pfd input's size. In its seam bench it converted 12 of
12 hits at tt and fast, but at slow three snapshots held two fronts and set two flags, and at
slow_cold a flag was still set when the next hit came, so the stop bus stayed low and the front
end stopped after three hits. The copied start path did not hold the residue constant: the
residue read 239 ps longer than the tap interval at tt, 199 ps at fast and 283 to 304 ps at
slow_cold, because the tap buffer takes 240 ps from a tap edge of 164 ps slew while the start copy
takes 86 ps from the sharp hit_l, and an odd front passes one more inverter (115 ps). The start
copy needs the slew of a line tap, and the flag's hold should be released by rearm directly.

Channel runs killed for memory
------------------------------

In the clean-clone ``.ci/run`` of commit e81c014 the kernel's out-of-memory killer stopped two
channel runs (ripple at tt, run 1, and sweep at fast, run 1) while the sweeps and ripples of all
four corners ran together: a channel run with the kit's models holds about 1.25 GB, and 33 ngspice
runs held 18.6 GB of the machine's 23 GB with the rest of the sign-off beside them. Before, the
fast and slow_cold channel runs had stopped in their operating point, so fewer runs were alive at
once. channel.tcl then started each run only when 2.5 GB were free, 30 s after the run before it.

That guard left a race between benches. In the project's CI run of commit ad07ba7, which ended
after 5,427 s with the spec check failed, the kernel's log shows three channel runs loading their
models at the same moment (0.85 to 1.1 GB resident each, the machine's memory full) and the
out-of-memory killer stopping one of the earliest channel runs at 1.24 GB. The three runs carry
consecutive process numbers, so three channel.tcl processes had read more than 2.5 GB free before
any of the three had loaded. channel.tcl
now takes one start lock shared by the channel benches of every corner, starts a run only with
5 GB free, and keeps the lock until the run's resident size has stopped growing. Its runs carry an
out-of-memory score of 500, so the kernel stops one of them before any bench run of the sign-off
itself, and a run stopped that way (status 137) is started once more and said so in the log.
