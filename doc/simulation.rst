Simulation
==========

Every bench runs in ngspice 45 on one thread, with the kit's combined models, junction areas
from the xschem device templates and the wire estimates of spice/dll.spice and
spice/figdal.spice. Decks that hold XSPICE bridges set ``xtrtol=7``, because ngspice would
otherwise cut the truncation tolerance to 1 for the whole circuit, and use the KLU solver, which
was 3.1 times faster than the default solver on the channel (237 s against 76 s for the same
20 ns). Seeds are fixed by signoff.

Cost of a run
-------------

The kit's BSIM4 models cost about 4 us per transistor and Newton iteration in the line alone and
about 6 us in the whole channel, with 4 to 5 iterations per time point. That is about ten times
the figure the plan was budgeted with, so the whole-channel runs exceed the plan's 10 core-minutes
each and the sign-off run exceeds its 200 core-minutes.

.. list-table::
   :header-rows: 1

   * - Bench
     - Devices
     - Simulated time
     - Step limit
     - One core, tt
   * - lock
     - about 300 transistors, with three level_up and the logic in Icarus
     - 1.2 us
     - 20 ps
     - 443 s without the logic, about 480 s with it
   * - ota
     - 8 transistors, ac
     - ac sweep
     - none
     - 2 s
   * - line_mc, each sample
     - about 200 transistors
     - ten 8 ns runs of a bisection, one 9 ns run at 5 ps
     - 10 ps and 5 ps
     - about 45 s
   * - ta
     - 449 transistors in ta_core, 25 level_up loads
     - 30 ns
     - 5 ps
     - 137 s
   * - sweep, after its lock run
     - about 2,240 transistors, the logic in Icarus
     - 60 ns to settle, 16 hits 31.65 ns apart, 562 ns in all
     - 5 ps
     - not finished: about 12 s of ngspice per simulated ns under an eight-run load, so about
       110 minutes, over the bench limit
   * - ripple, after its lock run
     - about 2,240 transistors, the logic in Icarus
     - 60 ns to settle, 16 hits 37.5 ns apart, 646 ns in all
     - 5 ps
     - not finished, as the sweep

The whole ``make test`` took 4,163 s of wall time on an 8-core machine (commit 883a119), most of
it the eight sweep and ripple runs, which all reached the 60-minute limit of their bench. The
limit of those two benches is now 18 minutes, so that a 2-core machine stays inside CI's 120
minutes; that setting has not been through a whole ``make test`` yet.

Step limit
----------

The lock run limits steps to 20 ps. A shortened lock run of 300 ns from vctrl = 1.0 V gave a delay
error of +0.262 % at 20 ps and +0.307 % at 5 ps, a difference of 0.045 % (2.8 ps on the line).
The channel runs limit steps to 5 ps under error control. ``make step-check`` compares one hit at
1 ps with the same hit at 5 ps, on the netlists of the last typical sweep. It was started once
and stopped unfinished to free the machine for the CI run, so no result is recorded, and
signoff/pending lists it. The debugging runs of single hits used a 10 ps limit.
