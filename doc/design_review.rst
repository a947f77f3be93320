Design review
=============

The channel plan was reviewed against the specification before any circuit was drawn.
Concrete cases were worked through the plan by calculation, and only faults shown with a
failing case were kept. A second reading of the plan added case 11. The table keeps each case,
its fix and the run that covers it. The conv bench does not finish a whole conversion yet
(signoff/pending gives the reason), so a case that names conv is covered there only once it does.

.. list-table::
   :header-rows: 1
   :widths: 4 40 8 30 18

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - SN on the mirror's diode-side device makes SN the non-inverting input, so closing the
       autozero switch at code 85 drives SN to a rail within about 10 ns. Without a cascode the
       kickback at code 235 was -8 mV.
     - high
     - RAMP drives the device that feeds the Wilson input and SN the output-side device behind
       an NMOS cascode, so OUT = A (RAMP - SN). Kickback has its own line in the error budget.
     - azloop (DC loop-gain sign and phase margin), conv at every corner
   * - 2
     - The one-mirror OTA pulls OUT down only to its common-source node, above the inverter
       threshold. The block forced to 235 spends 264 of 590 us in crowbar, 7.4 to 10.5 uW.
     - high
     - A current-starved first inverter (about 0.1 uA from VBN) ahead of the normal inverters.
     - conv, p_block_uw at tt as the worst of the four blocks, the one forced to 235 included
   * - 3
     - At ss_cold, code 20 with +7.0 mV of error crosses boundary 22 with 0.8 mV of overdrive.
       The flip comes after BITX has changed and the word decodes 22.
     - medium
     - The error window is [-3.9, 7.8 - V_late) mV with V_late of 1.3 mV or less, and the error
       is centred near +1 mV. The model is to decode late decisions as the transistors do.
     - delay (v_late_mv), conv at ss_cold; model agreement is not built yet
   * - 4
     - A PMOS-only autozero switch with a fast gate edge gives a pedestal of +5.2 mV at tap 0
       and +9.1 mV at tap 255, so 235 decodes 237.
     - medium
     - A CMOS switch and a slow, current-starved gate drive keep the pedestal within -1 to
       +3 mV from tap 0 to tap 255.
     - pedestal (ped0_mv, ped128_mv, ped255_mv), conv at every corner
   * - 5
     - Code 235 at ss_cold: stacked Wilson PMOS with body effect leave the input device's drain
       below its source node, and the mirror starves.
     - medium
     - Wilson PMOS in their own wells, weak-inversion sizing, 0.1 V of VDS margin on every
       signal device at SN = 2.2 V and VDDA = 3.0 V.
     - delay (vds_margin_v at code 235), conv code235 at ss_cold and fs_hot
   * - 6
     - At fs_hot a 1 written early in plane 0 and read 262 us later loses 1.7 V to leakage on
       1.9 fF, and the read kick takes 0.45 V more.
     - medium
     - A MIM storage capacitor of 10 fF or more and long write and clear devices.
     - latch, 300 us hold at every corner
   * - 7
     - After autozero OUT already sits near the inverter threshold, so a delay bench that
       starts there reads tens of ns and cannot fail.
     - medium
     - The delay bench starts from the conversion state, RAMP 2 LSB below SN for 2 us, at
       codes 20 and 235.
     - delay
   * - 8
     - An NMOS select passes at most 1.82 V at ss_cold, so the photodiode is under-reset and
       the dark level sags 13 LSB.
     - medium
     - CMOS select, PMOS reset, reset code at most tap 230 with VRST at that level.
     - the light bench, not built yet (listed in signoff/pending)
   * - 9
     - Five 15-minute conversion runs take three rounds on two cores, which leaves CI near its
       limit after a 2x slip.
     - medium
     - The sequencer's clock stays inside d_cosim, each shifter has one bridge and one kit
       buffer, and the deck saves only supply currents and the digital output.
     - Timed at tt before the whole run: the first 30 us of conv took 352 s, so the whole
       conversion needs hours. The case holds and stays open in signoff/pending (code rows)
   * - 10
     - 255 steps of 2 us plus eight plane gaps of 6 us give 558 us a pixel, not 510 us.
     - low
     - No return to tap 0 between planes, since CLR leaves the bit of the range below the first
       boundary. Gaps are 3 us in the four-row slice.
     - The sequencer's gates alone in ngspice: 571 us from start to the last read, 510 us of
       them in RAMP steps
   * - 11
     - A starved inverter followed by one normal inverter gives WR = OUT. With SN above RAMP,
       OUT is low and WR is low, so the latch is closed before the crossing and follows BITX
       after it.
     - high
     - A third inverter after the starved stage and its follower gives WR = NOT OUT. The
       comparator's input polarity stays as in case 1. The added stage is counted in the delay
       and power budgets.
     - delay (WR falls when RAMP crosses above SN) and latch (written while RAMP is below SN)
       at every corner; conv once it finishes

Review of the first landing
---------------------------

The landed channel was read netlist by netlist and its conv bench was run outside CI. Cases 12
and 22 below concern the cost of that bench, and case 20 the sequencer. The other cases of that
review (SN droop, the pedestal at ff_hot, SN following RAMP, the autozero headroom, the latch
bench's start and the delay at ff_hot) are not addressed yet and stand in signoff/pending where
they name a figure.

.. list-table::
   :header-rows: 1
   :widths: 4 40 8 30 18

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 12
     - conv at tt with the landed settings ran to its end outside CI in 123 CPU minutes and
       decoded the four codes exactly, but CI stops it after 10 minutes, and at ss_cold and
       sf_cold it ends early in "timestep too small".
     - high
     - Not fixed. The ends examined were traced to fast flips after constant-current ramps (the
       shunt gate at an autozero opening, a comparator flipping after a large RAMP move, the
       starved inverter's pull-up), where the kit's PSP103 has no Newton limiting. The bench
       starts from a solved operating point and marks small steps after those events and ahead
       of each comparator's flip. Outside CI it now finishes at tt in 58 CPU minutes and decodes
       the four codes exactly; without the finest train it finished at ss_cold, sf_cold and
       fs_hot within 1 LSB. CI stops it after 15 minutes. Fewer guard marks, a looser charge
       tolerance, trapezoidal integration and lighter level shifters were measured as well
       (fifth recorded attempt); none is both robust at every corner and accurate on SN.
     - conv at every corner in CI (the code rows stay in signoff/pending); Design notes,
       section Whole-slice conversion bench; the recorded attempts on the whole conversion
   * - 20
     - In normal mode the sequencer held only the converted pixel's RSTB low and let the other
       three photodiodes float. At tt, pixel 0 converting and pixel 1 at 100 pA, PD1 (30 fF)
       falls below ground in about 0.6 ms, its select NMOS (gate at 0 V) conducts about 1 nA,
       and SN loses about 0.57 pC in one conversion, so pixel 0 reads 0.
     - high
     - Every pixel other than the converted one stays in reset (RSTB low, SEL open) from the
       start of a normal-mode conversion to its end. TEST is unchanged.
     - logic bench, which counts an unselected pixel out of reset while BUSY is high (0 with
       the fix, 18 without); the light bench with a bright unselected pixel, not
       built yet (listed in signoff/pending)
   * - 22
     - 30 CPU minutes buy about 35,000 points, and the measured event costs add up to more.
     - medium
     - Measured: a control edge costs about 45 points through the kit buffer and shifter, so the
       255 steps and eight gaps need about 40,000 points (44 CPU minutes at tt) before any step
       limit is added, at 3.2 to 4.0 Newton iterations a point. The budget is not met; it needs
       fewer device evaluations an iteration or fewer edges, which are changes to the plan.
     - Design notes, entry Cost of the whole conversion
