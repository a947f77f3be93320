Whole conversion, attempt 4: where the points go, and triggers ahead of the comparator's flip
=============================================================================================

Goal as in attempt 1. Each run below is the conv deck outside CI, one thread, from the solved
operating point at reltol 1e-3 and xtrtol 7, stopped at the first "timestep too small" unless a
stop time is given.

Where the points go
-------------------

We first measured what each part of the bench costs, at tt over the first 20 us (reset release
and the forcing of rows 0 and 1) unless another span is named.

.. list-table::
   :header-rows: 1

   * - Deck
     - Accepted points
     - Note
   * - the sequencer, bridges, guards and trains alone, each line into an RC load, 100 us
     - 8,660
     - 86 a us with no transistor present; without the guards 5,671, without the trains
       4,877, without both 1,901
   * - the committed deck
     - 1,821
     - 129 CPU s, of which 30 s is the operating point
   * - without the trains
     - 623
     - runs to 60.1 us at tt (333 CPU s); ends at 2.2 us at ss_cold and ff_hot and 10.25 us at
       sf_cold and fs_hot, at autozero openings
   * - trains only after the autozero openings
     - 1,372
     - ends at 48.95 us (tt), 37.0 us (ss_cold, fs_hot), 49.1 us (sf_cold), 60.1 us (ff_hot)
   * - as above with chgtol 1e-13, xtrtol 20, reltol 2e-3, 2 ns bridge edges, one guard mark
       at 50 ps, or trains every 20 ns
     - 1,205, 1,268, 1,301, 1,384, 1,240, 1,018
     - none of these moves the cost by more than a quarter

Stopping the run every 4 us and reading ngspice's counters shows 3.2 to 4.0 Newton iterations
for each attempted point (ngspice's summary line for the transient counts each iteration twice)
and 16.5 ms an iteration. A vntol of 10 uV in place of 1 uV saves 5 % of the iterations, and an
abstol of 0.1 nA or a gmin of 1e-12 S saves none.

Without trains, a control edge costs about 45 accepted points. About 20 of them lie in the first
nanosecond, at steps of 30 to 100 ps set by the truncation error of the kit buffer and the
shifter's input, and the guard marks add only 8 to 10. A RAMP step has two such edges (BITX and
the DAC code), 120 points at tt in plane 5, and a plane gap has eight (the four row reads), about
1,000 points. The whole conversion has 255 steps and eight gaps, so with no aid against the fast
flips it would need about 40,000 points, 44 CPU minutes at tt. Every aid adds to that: a train
mark costs four points, because ngspice restarts each step at a tenth of the gap after a
breakpoint.

Triggers ahead of the comparator's flip
---------------------------------------

The ends of the committed deck at 72.2 us (tt), 83.2 us (sf_cold) and 91.2 us (ss_cold) fall
0.2 us after a DAC step of plane 4 or 3. Node voltages saved at tt up to the end show RAMP
settling towards the new tap through block 2's SN, and that block's OUT rising from 1.0 to 1.4 V
in a 16 ns step with no window open: the first-inverter window opens only when N1 moves, and the
output window only at 1.8 V. A one-block deck with an ideal RAMP that approaches SN slowly
reproduces it (3 of 12 runs with shifted edges fail at tt with a 200 ns maximum step, none with
30 ns, none with a train opened by OUT crossing 1.2 V, and none at the other corners with that
train).

.. list-table::
   :header-rows: 1

   * - Change to the committed deck
     - Ends
     - CPU s
   * - trains every 20 ns instead of 10 ns
     - tt 72.2 us, ss_cold 91.2 us, sf_cold 83.2 us, ff_hot 76.2 us, fs_hot 103.2 us
     - 589 to 872
   * - and a 250 ns window when OUT crosses 1.2 V
     - tt and ss_cold 83.2 us, fs_hot 103.2 us; sf_cold and ff_hot run to the end and decode
       20, 85, 170, 236 and 21, 86, 170, 236
     - 790 to 938 to an end, 3,303 and 3,403 to the finish
   * - and a 400 ns window when RAMP crosses a block's SN
     - tt 114.0 us, ff_hot 301.2 us; ss_cold, sf_cold and fs_hot run to the end and decode
       19, 84, 170, 235, then 20, 85, 170, 236, then 19, 85, 170, 235
     - 863 (tt) and 2,018 (ff_hot) to an end, 3,046 to 3,328 to the finish
   * - and the first-inverter windows opened at 0.1 V instead of 0.3 V, with their own train
       marking every 5 ns
     - tt runs to the end and decodes 20, 85, 170, 235; the other corners were not run to the
       end with this bench
     - 3,484 (tt)

The end at tt (114.0 us) comes as block 2's first inverter flips back while RAMP slews down
through its SN after plane 3, during a row read, in steps of about 5 ns that a window had
already shortened.

Result: the bench with both new windows, marks every 20 ns and the finer train for the first
inverters is the committed one. Outside CI it runs the whole conversion at tt and decodes the
four forced codes exactly, and without the finer train it ran to the end at ss_cold, sf_cold
and fs_hot within 1 LSB. A finished run costs 51 to 58 CPU minutes against the budget of 30, so
CI stops it. Without any window the conversion already needs about 44 CPU minutes at tt
(above), so the budget needs a change to the plan (fewer device evaluations an iteration or
fewer edges), not to the bench.
