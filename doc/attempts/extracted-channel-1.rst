The channel on the extracted block, attempt 1
==============================================

Goal: every channel bench simulates the shared-comparator block as Magic extracts it, so that
the forced codes, the offset, the noise and the delay are the extracted block's figures. The
attempt started from commit 4774e83, whose block opened its autozero switch in the wrong order
(GP past 2.5 V after the shunt closed), and was not landed. Runs were signoff sim, one bench at
one corner at tt, outside CI, on a copy of the project with the changes below.

What was changed
----------------

- In signoff/khabit.toml the block replaced pixel_input, comparator and bit_latch in the cell
  list and got its layout key. The layout key alone makes a configuration of kind models
  simulate the extracted netlist. Each run folder's cells.spice then held the block as
  "extracted by Magic", 78 flat devices and 425 wiring capacitors, and no comparator
  subcircuit.
- The ideal 5 fF on WR left spice/block.spice, and with it the copy without capacitors that
  LVS read. signoff/core.toml still ended in SIGNOFF PASS.
- The azloop and noise benches instantiated the block and injected an AC current into OUT and
  into SN in turn, with the loop closed. The four responses give the return ratio as for a
  cut at SN. On the block's schematic they read 94.7 degrees and 0.613 mV, against 94.9 degrees
  and 0.614 mV from the benches of 4774e83.
- The latch bench included the latch schematic for the twelve latches of the other rows, and
  the model bench renamed the flat block's inner nodes in the decks it writes.

What was measured
-----------------

.. list-table::
   :header-rows: 1

   * - Bench at tt
     - Schematic (4774e83)
     - Extracted
   * - noise
     - 0.614 mV, C_SN 91.6 fF
     - 0.304 mV, C_SN 188 fF
   * - azloop phase margin
     - 94.9 deg
     - 86.2 deg
   * - pedestal at taps 0, 128, 255
     - +0.53, -0.18, +2.23 mV
     - +7.40, -3.26, -2.83 mV
   * - delay
     - 0.783 us
     - no figure: the fast sweep of +-8 mV never trips
   * - offset, 3 samples
     - sigma 0.61 mV
     - one sample with no trip (SN fell 10.5 mV after the opening)
   * - latch
     - 0 errors
     - 0 errors
   * - model
     - codes 20, 84, 169, 235
     - no figures: the trip sweeps of -4 to +10 mV miss the trips
   * - conv
     - 20, 85, 170, 235
     - no figure: the operating point fails with KLU

Why it stopped
--------------

The pedestal and the opening order moved every trip that follows an autozero out of the sweeps
of the delay, offset and model benches. The opening order has since been mended on the drawn
block, and the pedestal brought nearer its window (design notes, Autozero switch opened in the
wrong order on the drawn block, and Drawn SN followed OUT before the decision), but not inside
it at every corner.

conv's operating point failed with KLU on a singular matrix at nodes outside the block (a
level-shifter node of the SEL0 line, an internal node of a DAC resistor), with NaN voltages.
Extra iterations, gmin of 1e-12, gmin or source stepping, pivot tolerances, a 5 us supply ramp
with optran and nodesets from a converged Sparse solution did not help, and a flattened copy
of the block's schematic failed the same way, so the flat netlist rather than the extraction
looks like the cause. Sparse converged, but the first 20 us took 211 CPU s against 55 s with
KLU on the schematic, which would put the whole conversion near 100 CPU minutes.

The extraction gave SN 80.1 fF of wiring to VSS beside its 80 fF MIM, and each storage node
28 to 33 fF beside its 10 fF MIM. Whether the MIM's plate area is counted twice was not
settled. That doubles C_SN in the noise figure above, and it must be settled before the
extracted noise and droop are trusted.
