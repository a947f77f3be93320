Whole conversion, attempt 3: small steps where a constant-current ramp ends
============================================================================

The bench limits the step only while a fast flip can follow a linear ramp. Each run below is
the whole slice at reltol 1e-3, xtrtol 7, from a solved operating point, outside CI.

.. list-table::
   :header-rows: 1

   * - Step limit
     - Ends (corner, time, event)
     - CPU s per us
   * - XSPICE triangle oscillator as a step limit, 4 ns in windows after autozero, WEN, row
       read and clear edges
     - fs_hot 35.75 us (row 3's opening, SHG flip inside a 4 ns step); tt, ss_cold, sf_cold
       about 37.0 us (the first DAC move, no window)
     - 12.9 to 14.1
   * - the same oscillator keyed on GN in the one-block deck of attempt 2, 10 ns while GN
       is between its levels
     - 1 of 12 runs fails at fs_hot (SHG flip inside a 10 ns step), none at the other corners;
       with 2 ns for GN below 1.5 V, 9 of 12 fail at ff_hot at an AZ closing with steps of
       30 ps (cause not found)
     -
   * - gated breakpoint trains every 10 ns after autozero edges and after edges of the three
       DAC MSBs
     - ss_cold and ff_hot 83.2 us (the second step of plane 3)
     - 10.9 to 11.5
   * - trains after autozero openings, while RAMP is 40 mV or more from the DAC output, and
       while a comparator's output rises through 1.8 V
     - ff_hot 3.43 us (the trigger expired before the starved inverter tripped); tt, fs_hot
       91.2 us; sf_cold 72.2 us
     - 11.7 to 14.7
   * - as above with two guard marks (50 ps, 0.5 ns) instead of six
     - tt 83.2 us, ss_cold 72.2 us
     - 11.1 to 12.9
   * - trains while a comparator's first inverter is between 0.3 V and its high level, in
       place of the output trigger
     - ff_hot 48.99 us (a comparator's flip back at a plane jump, steps under 2 ns); tt
       37.03 us (the first DAC move)
     - 9.1
   * - both the first-inverter and the output triggers (the committed bench)
     - tt 72.2 us, ss_cold 91.2 us; sf_cold, ff_hot and fs_hot past 90 us when stopped after
       24 CPU minutes. In the CI run at 039ae78: sf_cold 103.2 us, fs_hot 158.3 us, ff_hot
       at the 30-minute limit
     - 13.1 to 15.0
   * - one guard mark at 0.5 ns, or three at 0.5, 1.5 and 4 ns
     - sf_cold 2.13 us, tt 19.13 us
     -

Result: the trains carry the run further than the bench did before at every corner, but not
to its end at any corner, and the cost of 9 to 15 CPU s for each us simulated puts the
whole conversion at 100 CPU minutes or more a corner. The remaining failures are flips of the
comparator's starved inverter, which the circuit can make gentle (attempt 2 and the design
notes).
