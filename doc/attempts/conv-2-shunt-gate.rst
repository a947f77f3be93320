Whole conversion, attempt 2: a gentler shunt gate in the comparator
====================================================================

Runs that saved every node up to the failure placed the end of the runs at autozero openings
on the shunt gate SHG: GN falls at a constant 0.1 uA, so the step grows to 20 to 40 ns, and
SHG then rises from 0 to 2.5 V within about 20 ns once GN passes the NMOS threshold.

A deck of one block with its level shifters, the bias and an ideal RAMP reproduces this. It
runs 10 us with two autozero pulses and two RAMP jumps, and 12 runs shift the AZ edges from run
to run, so a change is judged by the count of failed runs (reltol 1e-3).

.. list-table::
   :header-rows: 1

   * - Comparator
     - Maximum step
     - tt
     - ss_cold
     - fs_hot
   * - as drawn
     - 1 us
     - 7 of 12 fail
     - 0 of 12
     - 2 of 12
   * - 20 fF MIM on SHG
     - 1 us
     - 0 of 12
     - 0 of 12
     - 0 of 12
   * - 5 fF or 10 fF on SHG
     - 1 us
     - 1 of 12
     -
     -
   * - 20 fF on the T-switch middle node instead
     - 1 us
     - 3 of 12
     -
     -
   * - SHG pulled up through a 25 nA PMOS source on VBC
     - 200 ns
     - 2 of 12 (5 of 12 as drawn)
     -
     -

With 20 fF on SHG the whole slice passed the first three autozero openings at ss_cold and all
four at sf_cold, then ended at row 3's opening at ss_cold (35.75 us, SHG still rising by 0.8 V
in 8 ns) and at the DAC move after the forcing at sf_cold (37.02 us). Placing the 25 nA source
between the weak PMOS and the supply first dumped its node's charge onto SHG, so the source
sits between the PMOS and SHG.

Both pull-ups were then limited together in the whole slice with the committed bench: SHG
through a 25 nA PMOS source on VBC, and the first inverter's weak PMOS through a PMOS source of
about 0.2 uA on VBC, above the 0.1 uA pull-down so that the trip point stays. At ss_cold that run
ended at 53.2 us (the comparator as drawn ends at 91.2 us). At tt and ff_hot it had not ended
when stopped after 30 CPU minutes.

Result: a slower SHG removes most failures at the autozero openings but not the comparator
flips after large RAMP moves, and limiting both pull-ups ends earlier at ss_cold. At tt the
committed comparator ends at 72.2 us after about 16 CPU minutes, so the limited pull-ups carry
that corner further, but not to its end within the budget. The changes were taken back; any
of them must pass the delay, offset and autozero-loop benches at every corner before it lands.
