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
     - @LOCK_DEV@
     - 1.2 us
     - 20 ps
     - @LOCK_S@
   * - ota
     - 8 transistors, ac
     - ac sweep
     - none
     - @OTA_S@
   * - line_mc, each sample
     - @LINE_DEV@
     - ten 8 ns runs of a bisection, one 9 ns run at 5 ps
     - 10 ps and 5 ps
     - @LINE_S@
   * - ta
     - @TA_DEV@
     - 30 ns
     - 5 ps
     - @TA_S@
   * - sweep, after its lock run
     - @CHAN_DEV@
     - @SWEEP_T@
     - 10 ps
     - @SWEEP_S@
   * - ripple, after its lock run
     - @CHAN_DEV@
     - @RIPPLE_T@
     - 10 ps
     - @RIPPLE_S@

The whole ``make test`` took @CI_WALL@ of wall time on the 8-core machine of that run
(@CI_RUN@). On a 2-core machine it would take about four times as long and exceed CI's
120 minutes; signoff/pending lists that.

Step limit
----------

The lock run limits steps to 20 ps. A shortened lock run of 300 ns from vctrl = 1.0 V gave a delay
error of +0.262 % at 20 ps and +0.307 % at 5 ps, a difference of 0.045 % (2.8 ps on the line).
The channel runs limit steps to 10 ps under error control. ``make step-check`` compares one hit at
1 ps with the same hit at 5 ps, on the netlists of the last typical sweep; @STEP_RESULT@
