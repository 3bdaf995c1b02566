Simulation
==========

Every bench runs in ngspice 45 on one thread, with the kit's combined models, junction areas from
the xschem device templates and the wire estimates of spice/dll.spice and spice/figdal.spice.
Decks that hold XSPICE bridges set ``xtrtol=7``, because ngspice would otherwise cut the
truncation tolerance to 1 for the whole circuit, and use the KLU solver. Seeds are fixed by
signoff.

Operating point
---------------

The channel and power decks enter the operating point with every state-holding block held. The
logic's outputs read low in the bridges before its first event, and low is the held state of
each of them: hold_n keeps the pfd in reset, dll_start keeps the pump's pull-up off, count_rst_n
keeps the counter in reset and clear_n clears the samplers, edge_select and ta_ctrl. The bench's
logic then starts at the end of its hold, releases the pfd at the first clock edge (1.4 ns at tt)
and clear_n two cycles later. With nothing left floating the plain operating point converges by
dynamic gmin stepping in a few seconds, so the decks no longer call ``optran``; with the
replica-biased pump the transient operating point did not finish at all (doc/failures.rst). The
lock deck starts from a supply ramp.

The runs start from the lock run at the same corner: its final vctrl, both regulated rails and
reg12's cascode gate are set by ``.ic``, and the first hit comes about 30 ns in. Before, the
rails started about 70 mV above their running level and the first hit had to wait 100 ns. Each
run prints vctrl_drift_mv, the change of vctrl from the first hit to the end.

The lock run inside a channel bench (sweep, ripple, power) is the lock deck with the samplers of
the 28 taps that only load the line replaced by their tap buffers (benches/tap_input.spice); t8,
t16, t24 and t32 keep their samplers for the lock guard and the pfd. The lock bench itself keeps
every sampler. At tt the stand-in run gave vctrl 0.9517 V in 420 s against 0.9516 V in 826 s
with every sampler, both under load (development sweeps at commit 6cffdf4).

Cost of a run
-------------

The kit's BSIM4 models cost about 1.3 ms of one core per MOSFET and simulated nanosecond at a
20 ps step limit, whatever the device is doing. The times below were measured with three to six
other ngspice runs on the 8-core machine, which makes a run about 1.5 to 2 times slower than
alone.

.. list-table::
   :header-rows: 1

   * - Bench
     - MOSFETs
     - Simulated time
     - Step limit
     - Measured
   * - lock
     - about 750 (DLL with its replica-biased pump and static pfd, reg12, clk_buf, 33
       tap_sample, 3 level_up), logic in Icarus; about 470 as the stand-in run inside a channel
       bench
     - until the last 12 cycles agree within 0.03 %, at most 2 us (0.73 us at tt, 1.45 us at
       slow)
     - 20 ps
     - 391 and 487 s wall at tt inside two sweep benches; at slow_cold the former stop rule ran to
       2 us (about 25 minutes); the run now stops once stable
   * - ota
     - 8 in ota5t, with reg12, bias_gen, starve_bias and the 34 delay_cell loads (about 150), ac
     - ac sweep at the corner's lock vctrl
     - none
     - a few seconds
   * - pump
     - about 170 (reg12, bias_gen, two tap_sample, pfd, cp)
     - five 100 ns runs at the corner's lock vctrl, t32 from 30 ps early to 30 ps late
     - 10 ps
     - about 130 s at tt with one other run on the machine
   * - cp_match
     - about 50 (reg12, bias_gen, cp, input drivers), dc
     - two dc sweeps of vctrl from 0.85 to 1.2 V
     - none
     - a few seconds
   * - pfd_static
     - about 110 (reg12, bias_gen, pfd, cp, input drivers)
     - eight 60 ns runs, each from its operating point
     - 20 ps
     - 28 s of wall time for ten corners side by side
   * - line_mc, each of 10 samples
     - about 200 (line and the old tap loads)
     - nine 8 ns runs of a bisection, one 9 ns run at 5 ps
     - 10 ps and 5 ps
     - about 45 s
   * - ta
     - 451 in ta_core and ta_ctrl, with reg12, ota5t, idac4, 25 level_up and the running DLL
       line with its 33 tap_sample (about 1,200 in all)
     - 266 ns, eight conversions 25 ns apart from 60 ns
     - 20 ps
     - about 310 s with seven other runs on the machine (development run)
   * - sweep, after its lock run
     - about 2,190 (figdal_core 2,171 and the bench's logic drivers), the logic in Icarus
     - four runs of four hits each, the first hit about 32 ns in, about 150 ns a run
     - 20 ps
     - 636 s wall for the four parallel runs at tt (development copy that also saves the taps, two
       other runs on the machine); 560 and 513 s before, with 190 ns runs
   * - ripple, after its lock run
     - about 2,190, the logic in Icarus
     - two runs of four hits 37.5 ns apart, the first about 32 ns in, about 167 ns a run
     - 20 ps
     - not measured alone yet
   * - power, after its lock run
     - about 7,900, the logic as about 5,700 kit-cell transistors
     - about 233 ns, eight hits 25 ns apart from about 33 ns
     - 20 ps
     - 3,252 s of wall time in the clean-clone ``.ci/run`` of commit fe99c20, mostly alone

In the clean-clone ``.ci/run`` of commit 563fd0a, with up to eleven ngspice runs on the eight
cores, the lock runs took 348 to 853 s of wall time at tt and fast and 1,061 to 1,534 s at slow and
slow_cold, the four sweep runs 768 to 854 s, and the two ripple runs 501 to 917 s. In that of
commit fe99c20 (runs about 30 ns longer, the ta bench with the DLL line, up to fourteen ngspice
runs on the eight cores) the whole check took 6,073 s: lock runs 326 to 1,784 s, the four sweep
runs 1,076 to 1,241 s, the two ripple runs 684 to 1,250 s and the power run 3,252 s. In that of
commit 437cb0c (sweep and ripple runs 40 ns longer, up to 29 ngspice runs on the eight cores) the
whole check took 5,596 s: lock runs 433 to 1,666 s, the sweep's four runs 1,334 s at tt and 957 s
at slow, the ripple's two runs 1,262 s at tt and 873 s at slow (fast and slow_cold stop in their
operating point), and the power bench did not finish within its 75 minutes: its lock run took
923 s and its channel run had not ended an hour later.

In that of commit e81c014 every corner's channel runs ran to their end, with up to 33 ngspice
runs on the eight cores, and the whole check took 5,227 s. The lock bench took 13 to 27 minutes
a corner, the stand-in lock runs inside the channel benches 393 to 1,207 s, the sweep's four runs
1,299 s at tt and slow and 1,335 s at slow_cold, and the ripple's two runs 1,190 and 1,228 s at
fast and slow and 659 s at slow_cold. signoff starts the power bench after every sweep and ripple
(40 minutes in); its lock run took 841 s, and its channel run had not ended when the bench's 45
minutes ran out. The out-of-memory killer stopped two channel runs, and once more in the project's
CI run of commit ad07ba7, so channel runs now start one at a time, each with 5 GB free, and a run
the kernel stopped is started once more (doc/failures.rst).

In the clean-clone ``.ci/run`` of commit 107ec4b, with that start, up to 18 ngspice runs shared the
eight cores, at least 3.6 GB stayed free and no run was stopped. The whole check took 4,702 s and
the ``.ci/run`` 4,801 s. The lock bench took 8 to 20 minutes a corner and the stand-in lock runs 301
to 1,404 s, counted from the bench's first wait for the start lock. The sweep's four runs took
1,200 s at tt, 1,526 s at fast, 1,606 s at slow and 1,291 s at slow_cold, and the ripple's two runs
1,347, 1,406, 1,264 and 635 s in the same order. The power bench's lock run took 811 s and its
channel run had not ended when the bench's 45 minutes ran out.

Budget
------

The plan budgets 1,700 MOSFETs for a whole-channel run, a lock run inside a channel bench of at
most 4 core-minutes, a whole-channel bench of at most 30 core-minutes, the power bench 45 and the
sign-off run 400 core-minutes and 60 minutes of wall time. The channel has 2,171 MOSFETs in
figdal_core, the stand-in lock run costs about 7 minutes alone, each sweep bench that and four
runs of about 8 minutes alone, and the power run about 45 minutes alone. The sign-off run takes
about 80 minutes of wall time on the 8-core machine (4,801 s for the whole clean-clone .ci/run of
commit 107ec4b), and signoff/pending lists both budgets.

Crossed corners
---------------

Each block's short bench was run once at six corners that the specification's ranges allow beyond
the four of the sign-off (signoff/crossed/figdal_crossed.toml), with ``signoff sim
signoff/crossed/figdal_crossed.toml BENCH --corner C`` on the netlists of commit f07fcae, and the
sweep was run there as well. pfd_static was run with the bench of commit 758eba4. ``make crossed``
repeats the short benches and ``make crossed-sweep`` the sweep. All six corners lock:

.. list-table::
   :header-rows: 1

   * - Corner
     - Process, temperature, supply, passives
     - lock_time
     - line_delay_error
     - Lock vctrl
   * - fast_hot_low
     - ff, 125 C, 1.62 V, low
     - 0.53 us
     - -0.15 %
     - 0.895 V
   * - fast_hot_high
     - ff, 125 C, 1.98 V, low
     - 0.51 us
     - -0.06 %
     - 0.877 V
   * - typical_rc_high
     - tt, 25 C, 1.8 V, high
     - 0.55 us
     - +0.02 %
     - 0.948 V
   * - typical_rc_low
     - tt, 25 C, 1.8 V, low
     - 0.49 us
     - +0.01 %
     - 0.949 V
   * - slow_cold_rc_low
     - ss, -40 C, 1.62 V, low
     - 0.60 us
     - -0.14 %
     - 1.117 V
   * - slow_hot_rc_low
     - ss, 125 C, 1.62 V, low
     - 0.70 us
     - +0.03 %
     - 1.106 V

The ota and pump decks take vctrl from the four locked corners by rail and temperature
(benches/lock_points.spice), so under signoff fast_hot_low runs at slow's lock point (1.098 V)
instead of its own. The figures below come from copies of the decks that signoff wrote, with
vctrl set to each corner's own lock vctrl from the table above, run with ngspice outside signoff.
cp_match sweeps vctrl from 0.875 to 1.125 V at every corner and is shown as signoff printed it,
with its value at the corner's own lock vctrl beside it.

.. list-table::
   :header-rows: 1

   * - Corner
     - ota phase margin
     - pump zero-charge phase
     - cp_match (at own lock vctrl)
     - pfd_static
   * - fast_hot_low
     - 92.1 deg
     - -4.4 ps
     - 1.11 % at 1.125 V, misses 1 % (0.04 %)
     - 0
   * - fast_hot_high
     - 90.8 deg
     - -5.7 ps
     - 0.17 % (0.17 %)
     - 0, after four nodes at a latch's balance tipped
   * - typical_rc_high
     - 91.1 deg
     - +2.3 ps
     - 0.19 % (0.04 %)
     - 0
   * - typical_rc_low
     - 91.1 deg
     - +2.3 ps
     - 0.17 % (0.03 %)
     - 0
   * - slow_cold_rc_low
     - 92.1 deg
     - -7.1 ps
     - 0.88 % (0.77 %)
     - 0, after four nodes at a latch's balance tipped
   * - slow_hot_rc_low
     - 94.4 deg
     - +2.0 ps
     - 0.54 % (0.40 %)
     - 0

The pfd_static miss that these corners showed first was the operating point resting on the
balance of the up and dn latches, and the bench now tips it (doc/failures.rst).

The ta bench holds vctrl at the typical lock value at every corner (ta_bench_operating_point).
It gave a gain of 6.16 at fast_hot_low, 5.68 at fast_hot_high (where the fine count reaches all 24
stages), 8.75 and 8.88 at typical_rc_high and typical_rc_low, no usable fit at slow_hot_rc_low
(fine count 0) and no value at slow_cold_rc_low, where the fit divides by zero. The seam bench
holds vctrl at 0.9514 V and both rails at 1.2 V from ideal sources (seam_bench_operating_point),
so away from tt the line runs at 169 to 257 ps a stage. It gives no code error at any corner, tt
included (seam_error). All of its 12 hits were accepted with a single flag at fast_hot_low,
fast_hot_high and both typical_rc corners, 12 with 10 single flags at slow_hot_rc_low, and one,
without a single flag, at slow_cold_rc_low, where 32 stages are longer than the clock period.

The channel's sweep, each run starting from its own lock run at that corner:

.. list-table::
   :header-rows: 1

   * - Corner
     - sweep code error
     - conversion_time
     - vctrl drift over a run
   * - fast_hot_low
     - 3.19 LSB, misses 3 LSB
     - 19.9 ns
     - -0.58 mV
   * - fast_hot_high
     - 1.50 LSB
     - 19.1 ns
     - -0.88 mV
   * - typical_rc_high
     - 1.25 LSB
     - 21.5 ns
     - +0.91 mV
   * - typical_rc_low
     - 1.50 LSB
     - 21.1 ns
     - +1.29 mV
   * - slow_cold_rc_low
     - no code
     - none
     - vctrl runs to the 1.62 V rail
   * - slow_hot_rc_low
     - 3.75 LSB, misses 3 LSB
     - 22.7 ns
     - +11.2 mV

Every hit converted except at slow_cold_rc_low. At fast_hot_low the error follows the front: -1.8
to -0.8 LSB on fronts 1 to 7, up to +3.2 LSB on front 23 and back near zero on fronts 26 to 32.
At fast_hot_high the error rises with the front as well, by about half as much. slow_hot_rc_low and slow_cold_rc_low repeat
what slow and slow_cold show (vctrl_drift and slow_cold_lock_guard). At ff, 125 C and 1.98 V the
sweep at trim code 1000 meets 3 LSB. The review reported a 3 LSB failure there together with the
typical failure at trim code 0000, and that case was not simulated here. The misses are listed in signoff/pending (crossed_corners).

Step limit
----------

At tt a 20 ps limit gave the same code as 5 ps and 10 ps on the first circuit. ``make
step-check`` runs the whole typical sweep at 5 ps and one hit at 20 ps against 2 ps (gear with
reltol=1e-4) on the files of the last typical sweep, the three records side by side.

It was run at commit cb6c9cd, on the files of a development typical sweep of the same netlists
(``make step-check SWEEP_DIR=...``, each record with its own lock run):

- The whole sweep at 5 ps gave the same sixteen codes as at 20 ps: 509, 782, 30, 303, 575, 848,
  96, 369, 641, 914, 163, 435, 708, 980, 229 and 501 (the 20 ps codes are those of the development
  sweep; errors -0.44 to +0.56 LSB). The four 5 ps runs took 1,881 s of wall time side by side,
  with up to five other runs on the machine, against 636 s at 20 ps.
- One hit at 20 ps gave code 587, valid 17.2 ns after the hit (355 s of wall time).
- The 2 ps record did not run: the transient stops at 7.225 ns, the second rising edge of the
  clock source, with 'timestep too small' (2.5e-24 s) in ta_core, edge_select or the pump,
  whichever node is named, with gear and reltol=1e-4 as the target runs it, and also in copies
  of its deck with gear alone, with the default method and reltol=1e-4, and with gear,
  reltol=1e-4 and minbreak=1e-13. The 2 ps comparison stays on signoff/pending.
