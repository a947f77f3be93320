Whole conversion, attempt 1: start and solver settings
=======================================================

Goal: the conv bench finishes at all five corners in about 30 CPU minutes, so that the forced
code rows and the block power are measured in CI. Each run below was a hand run of the conv
deck outside CI, one thread, at the corner named, stopped at the first "timestep too small".

The run now starts from a solved operating point with the supplies at their DC values and the
sequencer held in reset, instead of a 0.5 us power ramp with uic. The operating point takes
about 2,400 to 2,900 Newton iterations (40 to 50 s) through gmin stepping.

.. list-table::
   :header-rows: 1

   * - Settings (operating-point start, guards at 50 ps to 8 ns, maximum step 200 ns)
     - Corner
     - End
   * - reltol 1e-3, xtrtol 7
     - ss_cold
     - 2.24 us, reset release (all four autozero switches open)
   * - reltol 1e-3, xtrtol 7
     - tt
     - 37.03 us, DAC move from 235 to 128 after the forcing
   * - reltol 1e-4, xtrtol 7
     - sf_cold
     - 2.28 us, reset release
   * - reltol 1e-4, xtrtol 7
     - tt
     - 27.25 us, row 2's autozero opening
   * - reltol 3e-4, xtrtol 7
     - tt
     - 2.26 us
   * - reltol 1e-4, or xtrtol 1, or maximum step 2 ns, or method trap
     - ss_cold
     - passes the reset release (runs stopped at 3 us)
   * - reltol 1e-3, method trap
     - sf_cold
     - 2.27 us
   * - reltol 1e-4, method trap
     - tt, ss_cold, sf_cold, fs_hot
     - 10.3, 18.7, 27.3 and 27.2 us, each at an autozero opening
   * - itl4 of 5, 30 or 100
     - sf_cold
     - 2.28 us in every case, with the same iteration count
   * - gmin 1e-12
     - ss_cold
     - 2.24 us

Result: no global setting both finishes and fits the budget. Tighter tolerances move the end
by one event and cost two to three times more for each us. The iteration limit has no effect,
which fits a Newton step that reaches NaN within the first few iterations. The kept settings
are the operating-point start, reltol 1e-3 and xtrtol 7.
