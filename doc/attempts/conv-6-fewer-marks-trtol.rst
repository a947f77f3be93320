Whole conversion, sixth recorded attempt on its cost: fewer guard marks, no fine train on the slew, trtol 14
===========================================================================================================

What was run
   The conv deck of 12e8d17 (unchanged in 2065e57), once at tt with ``wrdata`` and ``rusage``
   added by hand, then two variants of it through ``signoff sim signoff/khabit.toml conv`` from
   work trees of 2065e57, eight runs side by side on the eight cores, outside CI, on 2026-12-22.

Where the points go (tt, 1,628 CPU s, 51,784 accepted and 5,705 rejected points)
   - A RAMP step costs about 108 points: about 48 for each of its two control edges (BITX, then
     the DAC code one clock later) and 10 at the 200 ns step limit. The 255 steps hold about
     27,500 points (53 %), the eight plane gaps about 1,450 each (22 %), the forcing 2,472.
   - Inside an edge the steps stay at 30 to 100 ps for the first nanosecond. Each guard mark
     restarts the step at a tenth of its size with the order cut to one, about four points a
     mark; before the marks at 0.5, 1, 2 and 4 ns the step was already below 1 ns.
   - The 5 ns train took 5,279 points (910 marks), about 600 of them a plane gap while RAMP
     slews down; the 20 ns train 3,426 (721 marks).

First 100 us at tt (CPU s; SN of the four rows at 99 us)
   ==========================================  =====  ======================================
   deck                                          CPU  SN moved against the deck, worst
   ==========================================  =====  ======================================
   as landed                                     451  --
   marks at 50 ps, 0.5, 2 and 8 ns only          430  0.98 mV (row 1)
   marks at 50 ps, 0.5 and 8 ns only             423  1.07 mV (row 1)
   no 5 ns train while RAMP slews down           422  0.05 mV
   trtol 14 instead of 7                         402  0.50 mV (row 1)
   ==========================================  =====  ======================================

Whole conversion (CPU s from /usr/bin/time -v of signoff sim)
   - Variant C (marks at 50 ps, 0.5, 2 and 8 ns; no 5 ns train on the slew; trtol 14): tt 1,109
     (codes 20, 85, 170, 236), ss_cold 1,160 (19, 84, 170, 235), ff_hot 1,247 (21, 86, 171,
     236), fs_hot 1,090 (19, 85, 170, 235), all within 1 LSB, about 30 % below the landed deck;
     sf_cold ended in "timestep too small" at 225.2 us.
   - Variant D (all six marks kept; no 5 ns train on the slew; trtol 14): sf_cold finished
     (1,238 s; 20, 85, 170, 236), but tt ended at 193.2 us and ss_cold at 60.1 us in "timestep
     too small".

Outcome
   Not landed: each variant stops at some corner. The fine train on the slew and trtol 7 are
   what keep the landed deck finishing at all five corners; the 30 % that variant C saves would
   hold CI inside its budget even on the slower machine. The remaining lever is the cost of an
   edge (about 48 points) or of an iteration (the DAC's 510 switches), not the guards alone.
