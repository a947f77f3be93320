The channel on the extracted block, attempt 2
==============================================

Goal as in attempt 1: conv, offset, noise and delay simulate the shared-comparator block as
Magic extracts it. This attempt started from commit b807f02, whose drawn block keeps the
autozero opening in order (GP off at least 115 ns before the shunt closes at the five corners
and four crossings), and was not landed. Runs were signoff sim, one bench at one corner,
outside CI, on a copy of the project with the changes below.

What was changed
----------------

- In signoff/khabit.toml the block replaced pixel_input, comparator and bit_latch in the cell
  list and got its layout key, as in attempt 1. Each run folder's cells.spice held the block as
  "extracted by Magic".
- The azloop and noise benches measured the block through currents into OUT and SN, as in
  attempt 1.
- conv's solver line gained rshunt=1e15 (below).

conv's operating point
----------------------

With KLU, conv's operating point on the extracted block failed as in attempt 1 (singular
matrix at a kit buffer's inner node and a shifter node, NaN voltages; 19 CPU s to fail). Sparse
converged after gmin stepping in 90 CPU s. Removing the block's zero-valued capacitors, or all
of its 425 wiring capacitors, did not help KLU, so the wiring is not the cause. An .ic from the
Sparse solution could not be applied, because KLU cannot create the matrix entries that some
.ic nodes need. A shunt of 1e15 ohm from every node to ground (rshunt) let KLU converge in
21 CPU s, with 1e12 as well. At 2 V it draws 2 fA, about 1 % of the SN droop budget (0.15 pA on
about 170 fF over 560 us) and less than the junction gmin of 1e-15 S that the project already
uses.

With it the whole conversion ran to its end at tt on the extracted block, in 34.8 CPU minutes
(2,086 s, against 25 to 28 on the schematic), and decoded 21, 87, 171 and 236 with block power
3.96 uW: code85 missed its window (84 to 86) by one.

What was measured
-----------------

.. list-table::
   :header-rows: 1

   * - Bench
     - Schematic (CI run at 072ed14, or runs of b807f02 at tt)
     - Extracted
   * - conv at tt
     - 20, 85, 170, 235; 3.82 uW
     - 21, 87, 171, 236; 3.96 uW
   * - noise at tt
     - 0.614 mV (C_SN 91.6 fF)
     - 0.284 mV (C_SN 210 fF)
   * - azloop phase margin at tt
     - 94.9 deg
     - 88.1 deg
   * - pedestal at taps 0, 128, 255, tt
     - see signoff/pending
     - +3.62, +3.12, +1.52 mV
   * - trip at codes 20 and 235 (delay bench), tt
     - 0.00 and +2.49 mV
     - +3.32 and +1.88 mV
   * - delay at 2 mV, tt
     - 0.783 us
     - no trip within 2 us at code 20; 1.67 us at code 235
   * - delay at 2 mV, ss_cold (the specification's row, at most 1 us)
     - 0.589 us
     - no trip within 2 us at code 20; 1.03 us at code 235
   * - vds_margin_v, ss_cold
     - 0.099 V
     - 0.036 V
   * - latch at tt
     - 0 errors
     - 0 errors (COL of a read 0 down to 3.06 V, against 3.30 V)

Why the comparator is slow on the drawn block
---------------------------------------------

The extraction puts wiring on every node of the comparator, which its schematic carries
without wire estimates: 31.1 fF on OUT (12.7 of it to VSS, 6.3 to VDDA, 2.2 to RAMP), 27.1 fF
on NB, 18.4 fF on NA, 18.1 on SHG, 13.4 on GN, and 8 to 10 fF on N1, N2, NX, TAIL, CG, GP and
NGS. The schematic's delay bench at tt with 31 fF added to OUT alone gave no trip within 2 us at
code 20 and 1.93 us on the far-side case (0.56 us without it); with OUT, NB and NA loaded it
gave 1.91 us on the far-side case. OUT is the first stage's high-impedance output, which must
travel from the autozero level to the starved inverter's trip near VDDA - 0.85 V (1.2 V at
code 20) on the few tens of nanoamperes that 2 mV of overdrive steers, so its own capacitance
sets the delay.

OUT is long because its terminals sit at both ends of both comparator rows: MI1N and MI1P at
the left end of the left centre halves, MC and MP3 near the axis, and MS1N and MS1P among the
switches at the right, where the GP driver was put to keep GP short (Design notes, Autozero
switch opened in the wrong order on the drawn block). Each row's Metal3 track for OUT therefore
spans most of the row, beside VSS and VDDA tracks, and a Metal4 spine joins the rows.

SN carries 93 fF to VSS beside its 80 fF MIM: the VSS tracks and Metal4 shields on either side
of each SN track (the layout's rule for held nodes). Without the MIM's strap (the csn_plate
fault's copy of the layout) SN still reads 91.6 fF, and a MIM drawn alone and extracted the
same way reads 1.0 fF from its plate to substrate, so the MIM is not counted twice; the 93 fF
is SN's shielded wiring.

What it leaves
--------------

- The layout must keep OUT to a few femtofarads: the inverter's input pair, the cascode, MP3
  and the T-switch's OUT side next to each other, which moves the T-switch away from the GP
  driver or the driver with it, so the autozero order must be rechecked on the idle bench.
- The pedestal on the extracted block leaves its window at tt, which with the slower decision
  moves the forced code 85 to 87; pedestal_window stands.
- conv on the extracted block needs rshunt for KLU, and costs about a quarter more.
