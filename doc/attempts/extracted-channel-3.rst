The channel on the extracted block, attempt 3: OUT's terminals side by side
============================================================================

Goal: the drawn comparator decides within the specification's 1 us at 2 mV of overdrive, by
shortening OUT, whose 31 fF of wiring made the extracted block miss it (second recorded
attempt). The attempt started from commit 5325503 and was not landed. Runs were signoff sim,
one bench at one corner, outside CI, on a copy of the project whose block replaced its three
children in signoff/khabit.toml with its layout key, as in the second attempt.

What was changed
----------------

In layout/block.tcl, OUT's six terminals moved next to each other on the right of the axis: in
the NMOS row the cascode MC, the first inverter MI1N and the T-switch MS1N side by side, then
the rest of the T-switch and the GP-gated devices, then the other inverters and the GN driver;
in the PMOS row the Wilson output device MP3, the first inverter MI1P and the T-switch MS1P
after the Wilson pair, then the GP driver, then the other inverters and the GN and SHG drivers.
The follower's source MFS ends the left half, because the NWell strip that merges the wells
beside the shorter half shorted CG to VDDA while the follower itself stood there (LVS).
signoff/core.toml then ended in SIGNOFF PASS (DRC, LVS, extraction, power at rest, the CSN
fault), with the block's area 11,818 um2 against 9,317.5.

What was measured
-----------------

.. list-table::
   :header-rows: 1

   * - Figure
     - Drawn block of 5325503
     - This layout
   * - wiring on OUT, NB, NA, N1 (fF)
     - 31.1, 27.1, 18.4, 9.2
     - 17.9, 26.0, 20.2, 12.7
   * - wiring on GP, SHG (fF)
     - 8.0, 18.1
     - 10.9, 24.8
   * - delay at 2 mV, tt
     - no trip within 2 us at code 20
     - no trip within 2 us at code 20; far side 1.45 us
   * - delay at 2 mV, ss_cold
     - no trip at code 20; 1.03 us at code 235
     - 1.58 us; far side 1.02 us
   * - far-side delay, ff_hot
     -
     - 2.01 us
   * - pedestal at taps 0, 128, 255, tt
     - +3.62, +3.12, +1.52 mV
     - +2.42, +1.96, +0.81 mV
   * - GP past 2.5 V and shunt closed after AZ falls (idle bench, ns)
     - GP at least 115 ns first at the five corners and four crossings
     - GP first by 180 (tt), 29 (ss_cold), 293 (ff_hot), 340 (sf_cold), 235 (ss_cold_3v6),
       90 (ff_hot_3v0) and 337 (ff_hot_wcs); the shunt first by 12 at fs_hot and 8 at
       ss_cold_bcs

Result
------

Shortening OUT took 13 fF off it and brought the pedestal at tt inside its window, but the
decision at ss_cold still takes 1.58 us, and GP grew by 3 fF, so the autozero opening lost its
order at fs_hot and ss_cold_bcs. The schematic's delay bench at tt with 31 fF added to OUT
alone gave no trip within 2 us at code 20 (second attempt), so the comparator as designed
leaves no room for the wiring that any drawing of the block adds to OUT and N1: the first
stage must slew OUT from the autozero level to the starved inverter's trip near VDDA - 0.85 V
on the tens of nanoamperes that 2 mV steers. The next step is in the circuit (a lower swing at
OUT before the inverter, or a faster first inverter), with the layout then keeping OUT and GP
short together. The layout change stays off the main line.
