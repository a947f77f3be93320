Design review
=============

The channel plan was reviewed against the specification before any circuit was drawn.
Concrete cases were worked through the plan by calculation, and only faults shown with a
failing case were kept. A second reading of the plan added case 11. The table keeps each case,
its fix and the run that covers it. A case that names conv is covered by the whole conversion
at every corner in CI.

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
     - the light bench, not built yet (light_bench in signoff/pending)
   * - 9
     - Five 15-minute conversion runs take three rounds on two cores, which leaves CI near its
       limit after a 2x slip.
     - medium
     - The sequencer's clock stays inside d_cosim, each shifter has one bridge and one kit
       buffer, and the deck saves only supply currents and the digital output.
     - conv's CPU minutes at every corner and the CPU minutes of the whole CI run (cases 24
       and 34)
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
       at every corner; conv at every corner

Review of the first landing
---------------------------

The landed channel was read netlist by netlist, and its conv bench and the delay and offset
benches were run outside CI. Cases 13 to 19, 21 and 23 that are not fixed yet stand in
signoff/pending under the row named beside them.

.. list-table::
   :header-rows: 1
   :widths: 4 40 8 30 18

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 12
     - conv at tt with the first landing's settings ran to its end outside CI in 123 CPU
       minutes and decoded the four codes exactly, but CI stopped it after 10 minutes, and at
       ss_cold and sf_cold it ended early in "timestep too small".
     - high
     - The ends were traced to fast flips after constant-current ramps (the shunt gate at an
       autozero opening, a comparator flipping after a large RAMP move, the starved inverter's
       pull-up), where the kit's PSP103 has no Newton limiting. The bench starts from a solved
       operating point and marks small steps after every control edge and around every
       crossing. It finishes at every corner, and its limit in CI lets it (case 24).
     - conv at every corner in CI; Design notes, section Whole-slice conversion bench; the
       recorded attempts on the whole conversion
   * - 13
     - ff_hot, tap 0: SN rises 3.97 mV over 560 us through the off PMOS switches, whose gates
       sit at VDDA, against the 0.5 mV budget.
     - high
     - Not fixed yet. The fix is VOFF as the off level of every PMOS gate on SN (case 28).
     - delay bench droop pass (droop_mv); sn_droop in signoff/pending
   * - 14
     - ff_hot, tap 255: the autozero pedestal is +3.9 to +4.7 mV against the designed -1 to
       +3 mV.
     - medium
     - Not fixed yet. The autozero dummy is to be resized with VOFF (case 28).
     - pedestal bench at every corner; pedestal_window in signoff/pending
   * - 15
     - conv at tt, 49.9 us, RAMP at 1.325 V: SN of the row forced to 235 sits 114 mV below its
       tap, because the cascode gate follows RAMP and the SN device's drain goes into triode.
     - medium
     - Kept: the move is charge-conserving and returns with RAMP. The delay bench's far-side
       case (case 23) autozeroes at tap 192, holds RAMP at taps 128 and 64 for 2 us each, and
       steps to 2 mV above the trip at tap 192. SN is pulled down by 69 to 80 mV before the
       step, and the comparator decides 0.38 to 0.81 us after it, sooner than from 2 LSB
       below, at every corner and crossing. delay_far (at most 1 us at ss_cold, beside the
       specification's delay row) is a project row.
     - delay bench at commit 7b9b70a at the five corners and four crossings, one run each
       outside CI; CI runs it at ss_cold
   * - 16
     - Offset sample 6 ended in "timestep too small" at node ibias at 81 us, so offset_az had
       no value.
     - medium
     - The sampled offset bench holds one autozero at tap 128 and the raw trip at reltol 1e-6;
       the pedestal at three taps moved to its own bench without mismatch.
     - offset, 30 seeded samples in CI
   * - 17
     - delay at ss_cold: vds_margin_az_v is 0.089 V against 0.1 V.
     - low
     - Not fixed yet.
     - delay bench at every corner and crossing; crossing_delay in signoff/pending
   * - 18
     - signoff noted that the latch bench's operating point converged only through the
       transient fallback.
     - low
     - Not fixed. The supplies ramp from zero and CLR clears every latch before the first
       write, so every latch starts from a defined state, but signoff still notes that the
       latch bench's operating point converged only through the transient fallback.
     - latch at every corner
   * - 19
     - The comparator is slowest at ff_hot, 1.023 us at 2 mV of overdrive, with V_late at
       1.3 mV, the edge of its budget.
     - medium
     - Not fixed yet; the cause at 70 C is not found.
     - delay bench at every corner and crossing; crossing_delay in signoff/pending
   * - 20
     - In normal mode the sequencer held only the converted pixel's RSTB low and let the other
       three photodiodes float. At tt, pixel 0 converting and pixel 1 at 100 pA, PD1 (30 fF)
       falls below ground in about 0.6 ms, its select NMOS (gate at 0 V) conducts about 1 nA,
       and SN loses about 0.57 pC in one conversion, so pixel 0 reads 0.
     - high
     - Every pixel other than the converted one stays in reset (RSTB low, SEL open) from the
       start of a normal-mode conversion to its end. TEST is unchanged.
     - logic bench, which counts an unselected pixel out of reset while BUSY is high (0 with
       the fix, 18 without); the light bench with a bright unselected pixel is not built yet
       (light_bench in signoff/pending)
   * - 21
     - With the autozero PMOS gate's high level at 2.4 V the dummy never inverts: at tt, code
       85, the pedestal moves to -7 to -10 mV and 85 decodes 82 or 83.
     - high
     - Replaced by case 28, which keeps GP's off level at VOFF, 0.8 V above the top of the
       range, and resizes the dummy. Not built yet.
     - pedestal bench at every corner; pedestal_window in signoff/pending
   * - 22
     - 30 CPU minutes buy about 35,000 points, and the measured event costs add up to more.
     - medium
     - Measured: a control edge costs about 45 points through the kit buffer and shifter, so the
       255 steps and eight gaps need about 40,000 points before any step limit is added, at 3.2
       to 4.0 Newton iterations a point. The budget became 35 CPU minutes a corner (case 24),
       and the 22 shifters whose complement nothing uses lost that output stage.
     - conv's CPU minutes at every corner, Design notes, entry Cost of the whole conversion
   * - 23
     - As first written, the far-side delay case started above SN at codes 20 and 235, so the
       step to 2 mV above SN was a fall and WR never fell.
     - medium
     - Built as in case 15. The case measures its own trip at tap 192 in the find pass, so
       the step ends 2 mV above it. A run whose WR does not fall after the step leaves the
       measure without a value, which voids the run; one whose WR fell before the step
       prints 1000 us.
     - delay bench at commit 7b9b70a; the same deck with the step ending 2 mV below the trip
       (run by hand at tt) stopped at the failed measure

Review of the third to fifth landings
-------------------------------------

The landed channel was run outside CI through a fresh clone, with conv allowed to finish at
all five corners, and read netlist by netlist. The plan with the changes that followed was read
once more by hand calculation (cases 32 to 36).

.. list-table::
   :header-rows: 1
   :widths: 4 40 8 30 18

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 24
     - CI stopped conv after 15 minutes, though it finishes at every corner in 34 to 37 CPU
       minutes, so no code, block power or model agreement had a figure.
     - high
     - conv's limit in signoff/khabit.toml is 60 minutes, which lets the slowest corner finish
       while CI runs its other benches beside it.
     - conv at five corners in the CI run at 072ed14, every code within 1 LSB
   * - 25
     - `make typ` stopped at the same limit with no code.
     - high
     - Same as case 24. `make typ` prints the four codes and the block power.
     - `make typ` from a fresh clone at 4774e83: the four codes and 3.82 uW in 23.7 minutes
   * - 26
     - signoff/core.toml held its own corners and row, since no locked file of kind analog
       existed.
     - medium
     - core.toml includes the locked copy signoff/core.limits.toml.
     - signoff lock; `signoff run signoff/core.toml` in CI
   * - 27
     - Extracted block at tt: GP, with about 14 fF of drawn wiring, passes 2.5 V 717 ns after
       AZ falls while the shunt closes at 440 ns, so SN steps by -8.5 mV at the opening.
     - high
     - SHG charges a 26 fF MIM from a VBC current source, so the shunt closes later while the
       GN and GP edges stay as they were, and the drawn GP driver sits beside its switches with
       NPS away from OUT. On the extracted block GP is up 115 ns or more before the shunt
       closes at all five corners and four crossings, and SN moves by at most +2.8 mV at the
       opening. The channel's benches keep the schematic until the drawn pedestal is mended.
     - idle bench on the extracted block (Design notes, Autozero switch opened in the wrong
       order on the drawn block); core_layout in signoff/pending
   * - 28
     - ff_hot decodes 21, 86, 170 and 236, one high on three codes, with SN droop of +3.97 mV
       and a pedestal of +3.95 mV at tap 255.
     - high
     - Not fixed yet. VOFF, the lower of VREFH + 0.8 V and VDDA, is to be the off level of
       every PMOS gate on SN, with the dummy resized for the pedestal window.
     - conv at ff_hot (21, 85, 170 and 236 in the CI run at 072ed14); sn_droop and pedestal_window in
       signoff/pending
   * - 29
     - The README's table marked the model's rows as met on the schematic and the flow's slack
       as tt.
     - low
     - tools/results_table.py labels the model bench's rows as the model's, the flow's by its
       slow and fast Liberty corners and the logic bench's as Icarus.
     - README table
   * - 30
     - The planted precharge fault ended the latch bench in "timestep too small" at tt and
       ss_cold, and the crossing ss_cold_3v6 ended at node vbn, so the fault counted as missed.
     - medium
     - The latch bench gets the conv bench's step guards on its control lines and the same
       source impedance on its bias line.
     - latch at five corners and at ss_cold_3v6, with and without the fault
       (signoff sim at 4774e83, outside CI: 0 errors clean and 4 with the fault everywhere)
   * - 31
     - Delay 1.023 us at 2 mV at ff_hot and 1.070 us at ff_hot_wcs, V_late 1.3 mV;
       vds_margin_v 0.098 V at sf_cold against 0.1 V.
     - medium
     - Not fixed yet.
     - delay bench at every corner and crossing; crossing_delay and vds_margin in
       signoff/pending
   * - 32
     - With GP's driver on VOFF, its 25 nA source biased from VBC has 0.35 V of VSG at 3.3 V
       and none at 3.6 V, so the shunt closes before GP turns the switch off.
     - high
     - Part of the VOFF change, not built yet: the driver's source is to be biased from VOFF
       itself.
     - idle and pedestal benches at every corner once VOFF is built
   * - 33
     - A shifter whose input inverter is replaced by its source cannot flip at sf_cold without
       the kit buffer (7 % margin at W/L 16).
     - high
     - The kit buffers stay after the bridges and every shifter keeps its VDDL input inverter;
       only the unused complement output stages go.
     - conv and latch at sf_cold
   * - 34
     - At 43 to 58 CPU minutes a corner, five conv runs on two cores would take 130 to 170
       minutes.
     - medium
     - Measured instead. The whole of CI took 34.4 minutes and 182.8 CPU minutes at 6b20424,
       40.4 minutes and 206.6 CPU minutes at 072ed14 and 39.7 minutes and 209.9 CPU minutes at
       8d9a4e5 (fresh clones, nothing else running), so about 105 minutes on two cores, within
       CI's 120. The last two runs sit 3 to 5 % above the budget of 200 CPU minutes, which is
       not met there. The ramp buffer bench moved to KLU, the latch bench's holds to a 1 us
       step, the offset bench's and the model's offset samples to a 50 ns step, and the model's
       functions became static (Design notes, CI over its 200 CPU minutes). The run at df59bb4
       took 36.3 minutes and 184.4 CPU minutes, conv 26.2 to 28.7 minutes a corner inside it.
     - CI's wall time and CPU minutes, recorded with each landing
   * - 35
     - No setting had run the whole conversion at all five corners.
     - high
     - The deck with the lighter shifters was run to its end at all five corners before it
       landed (commit 12e8d17, 25.6 to 28.1 CPU minutes a corner), and CI runs all five.
     - conv at five corners in CI
   * - 36
     - A PMOS follower cannot put VOFF at VDDA when VDDA is 3.0 V: 0.65 to 0.73 V of off drive
       against 0.8 V at ss_cold and fs_hot, code 235.
     - medium
     - Part of the VOFF change, not built yet: a PMOS pass device from VDDA, fully on at 3.0 V,
       held by a loop with its phase margin shown at 3.0 and 3.6 V.
     - VOFF rows once built
