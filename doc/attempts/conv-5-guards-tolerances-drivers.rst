Whole conversion, attempt 5: fewer guard marks, looser tolerances, lighter drivers
==================================================================================

Goal as in attempt 1. Each run below is the conv deck of commit 71cee41 with the one change
named, the whole conversion from the solved operating point, one thread, outside CI, stopped at
the first "timestep too small". Up to eight runs shared the machine, which inflates their CPU
seconds by up to a fifth, so the accepted points are the figure to compare.

Where the points go
-------------------

The reference is the committed deck at tt, run to its end: 49,291 accepted and 5,794 rejected
points, 192,171 transient iterations and 3,484 CPU s, 82 % of it loading the devices.

.. list-table::
   :header-rows: 1

   * - Part of the run (1 us windows)
     - Windows
     - Accepted points
   * - quiet, at the 200 ns step limit
     - 282
     - 1,414
   * - one RAMP step and nothing else (about 52 points after BITX's edge, 46 after the DAC's)
     - 215
     - 23,887
   * - a step where RAMP crosses an SN, the forcing, the first planes
     - 66
     - 15,001
   * - plane gaps (slew through every SN, four row reads, clear)
     - 17
     - 8,989

42 % of the accepted points have steps under 100 ps. A control edge spends about 20 points in
its first nanosecond at 40 to 100 ps, which the truncation error sets once the 50 ps guard
mark has restarted the step, and three to four more after each of the later marks at 0.5, 1, 2,
4 and 8 ns, because ngspice restarts at a tenth of the step after a breakpoint. In a deck of one
kit buffer and shifter into 0.3 pF, an edge costs 56 points with the six marks, 42 with the
50 ps mark alone and 21.5 with none. Gear orders 3 and 4 change nothing there.

Runs
----

.. list-table::
   :header-rows: 1

   * - Change to the committed deck
     - Ends
     - Points
   * - chgtol 1e-13
     - tt 193.2 us; SN of the four blocks 0.3 to 0.9 mV from the reference from 50 us on, more
       than the 0.3 mV that reltol 1e-3 was chosen for
     - 18,242 to 193.2 us, against 22,213 for the reference
   * - the 50 ps guard mark alone, and chgtol 1e-13
     - tt 114.3 us, ff_hot 3.1 us
     - 9,129 to 114.3 us
   * - the 50 ps guard mark alone, and chgtol 1e-12
     - tt 19.1 us (the third row's DAC move)
     -
   * - guard marks at 50 ps, 1 ns and 4 ns
     - ff_hot 79.0 us, as RAMP slews down through block 1's SN in the gap after plane 4
     - 9,469 to 79.0 us
   * - trapezoidal integration
     - tt 225.2 us (SN 0.7 to 0.8 mV from the reference), ff_hot 37.0 us (the DAC move after
       the forcing)
     - 21,472 to 225.2 us
   * - the 50 ps guard mark alone
     - tt runs to its end and decodes 20, 85, 170, 235 with SN within 0.3 mV of the
       reference (2,743 s of analysis, 23 % less). ss_cold, ff_hot and fs_hot also run to their
       ends and decode 19, 85, 170, 235, then 21, 86, 170, 236, then 19, 85, 170, 235
       (3,476 to 3,612 s of analysis with up to twenty jobs on eight cores). sf_cold ends at
       193.2 us.
     - 37,895 at tt, 44,476 at ss_cold, 38,877 at ff_hot, 37,731 at fs_hot

Lighter drivers
---------------

Of the 38 control lines, 22 never use the shifter's complement output (BITX, PRE_N, and every
RSTB, WEN, CLR, RSEL and RDB line), and the shifter's input inverter can go if the second
pull-down takes VDDL on its gate and the kit buffer's output on its source. Both together remove
120 of the slice's 1,312 MOSFETs. The shifter with that input switches at all five corners in
the one-line deck (1.0 to 1.9 ns from the buffer's input to Y), and the first 20 us of conv at tt
took 8.4 % less CPU with the same points and iterations. It was not landed, because it closes
only a small part of the gap.

Result
------

No change tried is both robust at every corner and accurate to 0.3 mV on SN. The one guard mark
runs four corners to their end within 1 LSB, ff_hot among them, which the committed deck has not
done, but it ends sf_cold at 193 us and still needs 46 minutes of analysis at tt. With the
lighter drivers tt would need about 41 CPU minutes. Neither change was landed, and the conv rows
stay in signoff/pending.
