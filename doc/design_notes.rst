Design notes
============

Each entry is a design failure met while building the channel, with its cause and the fix.
The figures come from the bench named in the entry, at tt unless a corner is given.

Comparator
----------

Fixed cascode gate kicked SN
   With the cascode gate at a fixed VBC, OUT sits at SN during autozero, so at low codes the
   cascode was in triode and the drain of the SN device moved by about 0.8 V between autozero
   and decision. Through that device's gate-drain overlap this kicked SN by 20 to 25 mV, and
   code 20 did not trip even at +8 mV of overdrive (delay bench). No fixed voltage keeps the
   cascode saturated from 1.2 to 2.2 V. The cascode gate now follows RAMP through a PMOS
   source follower, and VBC biases that follower.

Pedestal slope from the autozero switch
   A minimum CMOS T-switch gave a pedestal of -3.9, -3.4 and +1.1 mV at taps 0, 128 and 255;
   full dummies on both devices overshot to +2.6, -0.8 and -4.3 mV (offset bench, whose
   pedestal segments are now the pedestal bench). A wider
   SN-side NMOS with one NMOS dummy gated by the PMOS gate signal gives +1.6, 0.0 and +2.6 mV.

Slow output with wide devices
   Input, Wilson and cascode devices of 10 um put 40 to 50 fF on OUT and the cascode node,
   and the delay at code 235 was 2.3 us (delay bench). Smaller devices bring it to 0.77 us.

Output polarity
   A starved inverter followed by one inverter gives WR = OUT, which closes the latch before
   the crossing. The chain has a third inverter, so WR = NOT OUT (design review, case 11).

Bias filter
   A 5 kOhm rppd between IBIAS and VBN filtered nothing beside the diode's own 35 kOhm, and its
   model stalled the solver whenever a step threw IBIAS far off. A long NMOS in triode (about
   200 kOhm) with the MIM on VBN replaces it.

Comparator too slow on the drawn block (open)
   On the extracted block the comparator does not decide within 2 us at code 20 at tt, and
   takes 1.03 us at code 235 at ss_cold (0.78 and 0.59 us on the schematic; delay bench on the
   extracted block, second recorded attempt on the extracted channel). Cause: OUT, the first
   stage's high-impedance output, carries 31 fF of drawn wiring that the schematic lacks; it
   must slew from the autozero level to the starved inverter's trip on the tens of nanoamperes
   that 2 mV steers, and 31 fF added to the schematic's OUT alone reproduces the miss. Drawing
   OUT's terminals side by side took it to 17.9 fF but left 1.58 us at ss_cold and lengthened
   GP, which lost the autozero order at fs_hot and ss_cold_bcs (third attempt). In that drawing
   the NWell strip that merges the wells beside the shorter centre half first reached the
   follower's own well and shorted CG to VDDA (LVS); a VDDA-well device at the end of that half
   mended it. Not fixed: the comparator needs room for OUT's wiring in the circuit.

SN droop through the off PMOS switches (open)
   Every off PMOS that touches SN with its gate at VDDA leaks about 0.9 pA per um of width at
   ff_hot with SN at 1.2 V, and the leak scales with width and gate-to-SN voltage rather than
   junction area. Minimum-width select devices and 80 fF on SN halved the droop, but it is still
   3.97 mV over 560 us at ff_hot, tap 0 (delay bench, droop_mv), against a budget of 0.5 mV.
   A real fix needs the off level of SELB and of the autozero PMOS gate about 0.6 to 1 V above
   SN rather than at VDDA, which the present ports do not allow. It stays open.

Autozero switch opened in the wrong order on the drawn block
   When AZ falls, GP must pass 2.5 V, which turns the PMOS switches off, before the shunt pulls
   the middle node NM to VREFL. On the extracted block of commit 4f26d27 the order was lost at
   every corner. GP carried about 14 fF of wiring against about 1 fF of gates on the schematic,
   and its 25 nA driver took it past 2.5 V 717 ns after AZ fell, while the shunt closed at
   440 ns, and SN stepped by -8.5 mV at the opening (idle bench at tt on the extracted block,
   against 98 ns, 148 ns and -0.37 mV on the schematic). The extraction also showed 3.5 fF
   between OUT and NPS, the source node of the GP driver, which drops by about 2 V as AZ falls
   and kicks the loop while it opens.

   A stronger GP driver or a longer XMSHP (which loads GN) would fix the order, but both move
   the pedestal on the schematic at tt, to -8.3, -2.9 and +3.2 mV at taps 0, 128 and 255 with
   XMGPS 1 um wide, and to -6.7, -3.5 and +1.3 mV with XMSHP 28 um long and a 3.7 um MIM on
   SHG, against +0.53, -0.18 and +2.23 mV (pedestal bench at tt on 4f26d27 with each size
   changed). The fix therefore leaves the GN and GP edges alone. SHG now charges a 4 um MIM
   (XCSHG) through XMSHP from a 2 um VBC current source (XMSHS), and the layout draws the GP driver next to the switches it drives, with NPS
   away from OUT. This takes GP to about 10 fF of wiring and removes the coupling to OUT. The
   idle bench on the extracted block of commit e85e176 gives:

   .. list-table::
      :header-rows: 1

      * - Corner
        - GP past 2.5 V (ns)
        - shunt closed (ns)
        - SN step (mV)
      * - tt
        - 572
        - 889
        - +0.39
      * - ss_cold
        - 605
        - 771
        - +0.04
      * - ff_hot
        - 564
        - 998
        - +1.09
      * - sf_cold
        - 493
        - 961
        - +0.36
      * - fs_hot
        - 676
        - 808
        - +0.47
      * - ss_cold_3v6
        - 576
        - 961
        - +0.54
      * - ff_hot_3v0
        - 591
        - 809
        - +0.39
      * - ss_cold_bcs
        - 605
        - 734
        - +0.05
      * - ff_hot_wcs
        - 564
        - 1042
        - +1.03

   The smallest margin is 129 ns at ss_cold_bcs. The shunt closes at most 1.04 us after AZ
   falls, so NM is held at VREFL 0.5 us into the first 2 us step. On the schematic the
   pedestal at taps 0, 128 and 255 moves by less than 0.5 mV (pedestal bench on e85e176). It
   is +0.04, -0.22 and +2.14 mV at tt, -1.42, +0.69 and +1.44 mV at ss_cold, +0.15, +0.91 and
   +3.83 mV at ff_hot, -0.68, -0.24 and +3.15 mV at sf_cold, and -0.51, +1.00 and +1.05 mV at
   fs_hot. At ss_cold the later shunt moves tap 0 from -1.34 to -1.42 mV, a little further
   outside the window. The drawn block's own pedestal is out of its window before and after
   the fix (at tt +7.4, -3.3 and -2.8 mV on 4f26d27, +8.7, +3.8 and -1.3 mV on e85e176,
   pedestal bench on the extracted block). The slow drawn GP and GN edges change how the dummy
   cancels the switch charge, and the kick through NPS had pulled taps 0 and 128 down. The
   switch and its dummy must be sized against the drawn edges before the channel takes the
   block.

Drawn SN followed OUT before the decision
   On the extracted block of commit e85e176 the pedestal was +8.7, +3.8 and -1.3 mV at taps 0,
   128 and 255 at tt and out of its window at every corner (pedestal bench on the extracted
   block), against +0.04, -0.22 and +2.14 mV on the schematic. The sweep showed SN rising with
   OUT while RAMP approached the trip, by 9 mV at tap 0. In the source and drain channels SN's
   track was the first below the row, so every stub to a lower track crossed it, and the stubs
   of NS1 and NM ran beside SN's own. NS1 follows OUT through the starved inverter, and NM falls
   to VREFL when the shunt closes. The extraction gave 0.68 fF from NS1, 0.85 fF from NM and
   0.14 fF from OUT onto SN. Removing every coupling onto SN from a net that moves brought the
   extracted block to +2.21, +1.30 and +0.45 mV, and adding only the NS1 and OUT couplings to
   the schematic took it to +9.28, +4.99 and +3.26 mV (pedestal bench at tt, e85e176, netlists
   edited). Note that SN also carries about 84 fF of wiring to VSS, mostly its guard tracks, so
   it is about twice the schematic's.

   The comparator rows now put the held tracks last in their source and drain channels, MI1S
   and MI1N are flipped so that VSS faces the pixel select's SN, and MSH sits between MS1N and
   MS2N. SN then sees 0.13 fF from NM and under 0.06 fF from OUT and NS1. The pedestal bench on
   the extracted block of commit fd2f9f8 gives, at taps 0, 128 and 255:

   .. list-table::
      :header-rows: 1

      * - Corner
        - Before (mV)
        - After (mV)
      * - tt
        - +8.72, +3.76, -1.32
        - +3.62, +3.12, +1.52
      * - ss_cold
        - +3.97, +1.00, +2.42
        - +0.15, +1.97, +1.68
      * - ff_hot
        - above +12, +6.50, +1.26
        - +5.05, +3.95, +2.67
      * - sf_cold
        - above +12, +4.82, +0.67
        - +4.34, +2.51, +2.21
      * - fs_hot
        - +6.25, +2.10, +3.15
        - +1.82, +2.50, +1.78

   The slope over the range is gone, but tap 0 still spreads from +0.15 mV at ss_cold to +5.05
   mV at ff_hot, more than the 4 mV window. A size change only moves that spread: with XMS2N at
   1.1 um tap 0 reads -1.50 mV at ss_cold and +3.72 mV at ff_hot (extracted netlist of fd2f9f8
   edited), and a narrower dummy moves every corner down together. Part of the spread comes
   from GP's swing to VDDA after the PMOS has opened. Deleting the dummy moves tt by -4.3, -3.1
   and -1.6 mV, and deleting GP's 0.12 fF of wiring onto SN by -1.7, -1.8 and -1.4 mV. Both
   grow with GP's swing, which the VOFF change cuts by 0.6 V at the 3.6 V corners, so the
   switch and dummy are to be sized after that change. The idle bench on the extracted block
   keeps the order, with 115 ns between GP and the shunt at ss_cold_bcs and 120 ns at fs_hot,
   the smallest margins of the nine conditions.

Simulation of the held sense node
---------------------------------

Bias node thrown off by Newton
   A 1 uA ideal source into the bias diode, whose node has a few fF behind 35 kOhm, let Newton
   throw IBIAS far off ("trouble with node ibias"), and one offset sample failed its operating
   point. The benches give IBIAS 1 pF of line capacitance and a .nodeset on IBIAS and VBN.

Autozero loop gain with the loop closed
   An open-loop replica of the comparator kept the operating point of the azloop bench from
   converging at sf_cold. The loop now stays closed through a 0 V source, one AC run injects a
   voltage and a second a current into SN, and the loop gain comes from both runs.

gmin drained SN
   ngspice's default gmin of 1e-12 S across every junction drew about 3 pA from the floating
   SN, a droop of 2.8 mV in 50 us, where the real leakage is femtoamps. Every bench now runs
   with gmin = 1e-15 (set once in signoff/khabit.toml).

One autozero for each offset sample
   The offset bench held three autozero segments, at taps 0, 128 and 255, and the raw trip in
   315 us (51 CPU s a sample), and sample 6 of 30 ended in "timestep too small" at node ibias
   at 81 us, 320 ns after RAMP fell back from the fast sweep at tap 0. Only tap 128 gives
   vos_mv, so the sampled offset bench now holds one autozero there, closed at the operating
   point and opened at 1 us, its two sweeps and the raw trip: 128 us and 22 CPU s a sample,
   and all 30 samples finish. The pedestal at the three taps moved to the pedestal bench, which
   runs without mismatch. The end was not examined node by node; the pedestal deck with sample
   6's mismatch and the tolerance of the next entry runs through 81 us to its end.

Charge left on SN depended on the time steps
   At reltol 1e-4 the charge that the opening autozero switch leaves on SN depended on the
   steps taken. One sample read -0.36 mV after an autozero from the operating point and
   -0.11 mV after one that followed a phase at tap 0, though every node before the opening
   agreed within 0.2 uV. At 1e-5 the two agreed within 0.01 mV but read 0.09 mV low; at 1e-6
   the reading is within 0.01 mV of 1e-7 and of a 2 ns maximum step. The offset and pedestal
   benches set reltol 1e-6, at almost no cost, since their 10 ns print step already bounds the
   step. Over the 30 samples vos_mv rose by 0.45 mV on average (0.13 mV sd) and its sigma fell
   from 0.52 to 0.44 mV (the three-segment bench gave 0.56 mV over 29); the pedestals at tt went from +0.58, -0.67 and +2.21 mV to +0.53,
   -0.18 and +2.23 mV.

Offset sweep lag
   A slow RAMP sweep reads the trip 0.6 to 1 mV late, because the comparator needs time to
   flip at small overdrive. The offset and delay benches sweep at two rates, s and 4 s, and
   take 2 v(s) - v(4 s).

Far-side delay case that could not cross
   The first far-side case started RAMP at the previous plane's last boundary, which lies above
   SN at codes 20 and 235, so its step to 2 mV above SN was a fall, WR never fell, and a failed
   measure would have kept the near-side figure. The case now follows plane 6: autozero at tap
   192, taps 128 and 64 for 2 us each, then the step to 2 mV above the trip at tap 192, which
   the find pass measures. While RAMP sits 0.5 V below SN, the cascode gate pulls SN down by 69
   to 80 mV; it returns with RAMP, and the comparator decides 0.38 to 0.81 us after the step
   (delay bench at commit 7b9b70a, five corners and four crossings, outside CI). A step that
   ends below the trip leaves the measure without a value, which voids the run.

Whole-slice conversion bench
----------------------------

Cosimulated sequencer could not step back
   With the sequencer in d_cosim on Icarus, every analog time step that ngspice rejected after
   the Verilog side had passed a clock edge ended in "time reversal in Icarus Shim VPI", and the
   analog solution broke down 1 ns later (conv bench, 10.7 us). XSPICE's own digital gates
   step back with the analog solver. The bench now runs the synthesised sequencer (Yosys, then
   tools/seq2xspice.py) as XSPICE gates, with the 8 MHz clock from an XSPICE oscillator.

Newton runaway through the DAC tree
   The conv bench died with "timestep too small" at control edges, at 2 to 19 us depending on
   edge rate, tolerances and corner. The kit's PSP103 is loaded through OSDI without Newton
   step limiting. When a level-shifter flip falls inside one large time step, the iterates run
   away through the DAC's switch tree (nodes at -213 V by the eighth iteration, NaN by the
   seventeenth), and ngspice retries the rejected step from that NaN iterate, so every retry
   fails down to the minimum step. The large step comes from the bridges: a dac_bridge posts a
   breakpoint where its edge starts but none where it ends, so the first step after an edge was
   0.1 tmax. This was shown with a PSP103 build that prints every Newton iterate, on a deck of
   one shifter driving the DAC. The control lines now switch with 0.5 ns edges, like the kit
   cells that drive them, and each line drives guard bridges that mark 50 ps to 8 ns after its
   edges. Without the 50 ps mark the run dies at the reset release (sf_cold, 2.13 us) and at the
   third row's DAC move (tt, 19.13 us), in runs outside CI. The same kind of end stopped one
   of the 30 offset samples (one autozero for each offset sample, above).

Fast flips at the end of constant-current ramps
   Once the bridge edges were guarded, each early end that was examined node by node (six runs
   outside CI) came at the end of a ramp driven by a constant current. Such a ramp is linear,
   so its truncation error is zero and the step grows to 20 to 200 ns. The node it drives then
   snaps within a few ns inside one step, and Newton fails as above. The saved nodes showed
   three cases. At an autozero opening GN falls at 0.1 uA, and the shunt gate SHG, held low by
   an NMOS on GN and pulled up by a weak PMOS, rises from 0 to 2.5 V in about 20 ns once GN
   passes the NMOS threshold (ss_cold at the reset release, fs_hot at row 3's opening). After a
   large DAC move RAMP slews at the buffer's constant sink current, and a comparator whose SN
   it crosses flips within one step (sf_cold, 37.02 us). When a comparator flips back, the weak
   PMOS of its starved inverter lifts N1 from 0 to VDDA in about a ns, and Newton fails there
   even with steps under 2 ns (ff_hot, 48.99 us).
   A deck of one block with its drivers and an ideal RAMP reproduces the autozero case, so a
   fix can be counted over 12 runs with the AZ edges shifted from run to run. At tt with a 1 us
   maximum step, 7 of 12 runs fail as drawn and none with 20 fF on SHG. With a 200 ns maximum
   step 5 of 12 fail as drawn against 2 of 12 with SHG pulled up through a 25 nA source. The
   bench now starts from a solved operating point, and for a while after each autozero opening,
   buffer slew, row read, latch clear and crossing of a comparator's output through 1.8 V, and
   while a comparator's first inverter is between its levels, a gated ring oscillator marks a
   breakpoint every 10 ns. That carries the run further at every corner but not to its end. In
   the CI run at 039ae78 it ends at 72 us at tt, 91 us at ss_cold, 103 us at sf_cold and 158 us
   at fs_hot (planes 4 to 2, not examined node by node), and reaches its 30 minutes at ff_hot.
   A first whole-slice run with the pull-ups of the shunt gate and of the first inverter limited
   (25 nA and about 0.2 uA from VBC) ended earlier at ss_cold (53 us). With the first
   inverter's limit alone the delay bench finds no trip at code 235, so neither limit landed.
   The ends at 72 to 103 us came 0.2 us after a DAC step, where RAMP settles through a block's
   SN and that comparator's OUT leaves its low level within one step of 16 to 30 ns, before any
   window had opened. A one-block deck with an ideal RAMP that approaches SN slowly fails in 3 of
   12 runs at tt and in none with a train opened by OUT crossing 1.2 V. The bench now also opens
   a window when OUT crosses 1.2 V and when RAMP crosses a block's SN, and marks every 20 ns.
   Outside CI it then runs to the end at ss_cold, sf_cold and fs_hot (51 to 55 CPU minutes) and
   decodes every code within 1 LSB, while tt ends at 114 us (block 2's first inverter flipping
   back as RAMP slews down through its SN during a row read, in steps of about 5 ns) and ff_hot
   at 301 us. With the first-inverter windows opened at 0.1 V and marked every 5 ns the run at
   tt reaches its end too (58 CPU minutes) and decodes 20, 85, 170 and 235 exactly.

Cost of the whole conversion
   One Newton iteration of the slice costs about 16.5 ms, 80 % of it in evaluating about 1700
   PSP and rppd devices, and a point takes 3.2 to 4.0 iterations (read by stopping the run every
   4 us; ngspice's summary line for the transient counts each iteration twice). Without any
   train a control edge costs about 45 accepted points, 20 of them in its first nanosecond at
   steps of 30 to 100 ps that the truncation error of the kit buffer and the shifter's input
   sets. The guard marks add only 8 to 10 of them. A RAMP step has two such edges (BITX and
   the DAC code), about 120 points, and a plane gap has eight, about 1,000. The 255 steps and
   eight gaps therefore need about 40,000 points, 44 CPU minutes at tt, before any train is
   added, and the budget of 30 lies below that. The trains cost about four points a mark,
   because ngspice restarts at a tenth of the gap after every breakpoint, so marks every 20 ns
   cost 40 % less than every 10 ns and ended the run at the same place at tt. Tolerances move
   little (on the first 20 us at tt: chgtol 1e-13 saves 12 %, trtol 20 saves 8 %, reltol 2e-3
   saves 5 %). A run of the bench that finishes costs 51 to 58 CPU minutes. Meeting
   the budget needs fewer device evaluations an iteration or fewer edges in a conversion,
   which are changes to the plan, not to the bench.
   A later round cut the guard marks to the one at 50 ps. That run finished at tt with 23 %
   fewer points and the same codes, but ended sf_cold at 193 us, and a charge tolerance of 1e-13
   or trapezoidal integration moved SN by up to 0.9 mV (fifth recorded attempt on the whole
   conversion).
   The 51 to 58 CPU minutes above were measured with up to twenty runs sharing the eight cores,
   which reads up to two thirds high. With one run a core the deck of 8c3cc13 finished at every
   corner in 34 to 37 CPU minutes. The budget is now 35 CPU minutes a corner, and CI lets conv
   run for up to 60 minutes. The 22 level shifters whose complement nothing uses (BITX, PRE_N,
   RSTB, WEN, CLR, RSEL and RDB) lost their complement output stage, 44 MOSFETs of about 1,700
   devices. With that deck (commit 4774e83), five conv runs side by side beside at most three
   short runs, each corner ran to its end in 24.2 to 25.3 CPU minutes (from /usr/bin/time -v of
   signoff sim) and decoded the same codes as before at every corner.

Comparator flipping back as RAMP slews down
   With the autozero shunt's current source and MIM (Comparator, Autozero switch opened in the
   wrong order on the drawn block), conv ended in "timestep too small" at ss_cold at 79.16 us,
   while the other four corners ran to their end (runs of commit b0cb42c, outside CI). The
   nodes saved up to the failure showed RAMP slewing down from 1.57 to 1.40 V and block 1's
   comparator (forced to 85) flipping back, OUT falling from 2.30 to 1.89 V and the Wilson node
   NA rising from 0.70 to 1.71 V over the last 30 points, at steps of 0.06 to 8 ns. The slew
   window had only the 20 ns train. The 5 ns train of the first inverters now also runs while
   RAMP slews down, and the deck of commit 12e8d17 runs to its end at all five corners in 25.6
   to 28.1 CPU minutes (five runs side by side, outside CI), about 6 % more than without it. It
   decodes the same codes as before, except 85 instead of 86 for the row forced to 85 at ff_hot.

Operating point of the slice on the extracted block
   With the extracted block, KLU found conv's operating point singular at nodes outside the block
   (a kit buffer's inner node, a shifter node) and returned NaN; Sparse converged after gmin
   stepping in 90 CPU s, and removing every wiring capacitor of the block did not help KLU. A
   shunt of 1e15 ohm from every node to ground (rshunt, 2 fA at 2 V) let KLU converge in 21 CPU
   s, and the whole conversion then ran to its end at tt (second recorded attempt on the
   extracted channel). The schematic channel in CI does not need it and does not carry it.

Operating point of the slice
   While the sequencer's outputs were still zero at the operating point, every autozero switch
   was open and every latch was neither written nor cleared, so the sense and storage nodes
   floated and the operating point failed. Reset now holds every autozero switch closed and
   every latch cleared, and the XSPICE gates present their reset values at the operating point.

Maximum time step
   ngspice limits its internal step to the printing step when no maximum is given, so
   `tran 20n` forced about 29,000 points on a 575 us run. The deck gives a maximum step of
   200 ns and lets the truncation error set the rest.

Latch and column read
---------------------

Other rows fight a read of 1
   RSEL<p> is shared by every row, so the latch p of another row that holds a 1 pulls COL back
   up from its own RDB, which sits at VDDA, once COL is one threshold below that latch's
   stored level. COL then settles at 0.65 to 1.1 V instead of 0 V (latch bench). The sense
   inverter trips at about 0.68 VDDA, well above that level, and the latch bench writes a 1
   into all 12 latches of the other rows before each read to hold this worst case.

Operating point of the latch bench
   With SN behind the open autozero switch and the shifters' cross-coupled pairs undecided,
   the operating point failed. The latch bench ramps its supplies from zero in 0.2 us, so the
   run is a power-up.

Series resistance on the supplies
   A series resistance of 0.5 ohm (or even 1 milliohm) between the supply sources and VDDA or
   VDDL stalled the latch bench with "timestep too small" at VDDA when WR or the read lines
   switched after the 300 us hold. The benches drive VDDA and VDDL straight from their
   sources.

Ramp
----

Ramp DAC operating point
   Gmin stepping took about 2000 iterations on the 256-unit string and its switch tree before
   it settled. A .nodeset on IBIAS, VBN, RAMP and FB in the rbuf bench brings it to the first
   try.

Model
-----

Offset samples of the model bench stalled at a 5 ns autozero edge
   With the offset bench's 5 ns opening edge, one of the model bench's eight offset samples
   (seed 202 at ff_hot) ended in "timestep too small" at IBIAS, the same Newton runaway as the
   old offset sample 6. The model bench's samples now open the switch with a 50 ns edge. That
   moves the trip by up to 0.6 mV, so the model takes only their spread, and the pedestal comes
   from the nominal deck with the 5 ns edge (model bench at the five corners; Real-number model,
   section Blocks and equations).
   With the autozero shunt's current source (comparator of commit e85e176) sample 2 at sf_cold
   ended in "timestep too small" on IBIAS at 37.1 us, as RAMP returned after the first sweep.
   Its deck reads the trip as expected at reltol 1e-6, as the offset bench already runs, and
   the model bench's samples now do (model bench at the five corners, outside CI, and the CI
   run at 072ed14).

Sequencer
---------

Unselected photodiodes floated in normal mode
   Outside TEST the sequencer drove RSTB high for every pixel and pulled low only the one being
   converted, so the other three photodiodes of each block floated for the whole conversion.
   Under bright light such a photodiode falls below ground, its select NMOS (gate at 0 V) starts
   to conduct and drains SN (design review, case 20). The sequencer now pulls every RSTB low when
   a normal-mode conversion starts and, as before, releases only the converted pixel halfway
   through its autozero. The others stay in reset until the conversion ends. TEST is untouched.
   The conv bench's sequencer, simulated in Icarus before and after the change as RTL and as the
   Yosys gate netlist, gives the same outputs on each of 5,800 clocks, a reset included. The
   logic bench counts a pixel that
   is neither converted nor in reset while BUSY is high. The old sequencer broke that rule 18
   times there, and the repaired one does not.

Range crossings
---------------

The five signed-off corners pair slow with cold and the low supply, and fast with hot and the
high supply. ``make crossings`` runs the block benches at the four pairings they leave out:
ss at 0 C and 3.6 V with wcs passives (ss_cold_3v6), ff at 70 C and 3.0 V with bcs passives
(ff_hot_3v0), and each process against the opposite passives (ss_cold_bcs at 3.0 V, ff_hot_wcs
at 3.6 V). The run on the circuits and benches of commit b650e2c (no mismatch) gave:

.. list-table::
   :header-rows: 1

   * - Bench
     - ss_cold_3v6
     - ff_hot_3v0
     - ss_cold_bcs
     - ff_hot_wcs
   * - comparator delay at 2 mV (us)
     - 0.825
     - 0.761
     - 0.580
     - 1.070
   * - V_late (mV)
     - 0.9
     - 0.9
     - 0.7
     - 1.3
   * - autozero headroom vds_margin_az_v (V)
     - 0.292
     - 0.259
     - 0.089
     - 0.291
   * - noise (mV)
     - 0.515
     - 0.690
     - 0.648
     - 0.556
   * - autozero loop phase margin (deg)
     - 95.4
     - 92.9
     - 90.1
     - 96.4
   * - ramp buffer error after 1 us (LSB)
     - 0.012
     - 0.014
     - 0.012
     - 0.015
   * - pedestal at taps 0, 128, 255 (mV)
     - +0.84, -0.48, +2.45
     - +0.34, +2.25, +1.10
     - -0.95, +1.03, +1.68
     - -0.63, +0.59, +3.36
   * - latch pattern errors
     - 0 (run ended at 319.5 us before the edge guards)
     - 0
     - 0
     - 0

The latch row was run again with the latch bench's edge guards, at commit 4774e83 (each
crossing once, signoff sim, outside CI). The other rows were not run again. Three cases miss.
The comparator is slowest at ff_hot_wcs, as at ff_hot (design review, case 19), and the
pedestal at tap 255 leaves its window there as at ff_hot. At ss_cold_bcs the autozero headroom
is 0.089 V, as case 17 found at ss_cold. All three stand in signoff/pending.

Latch bench stalled at the bias node
   The latch bench ended in "timestep too small" at node ibias at 320 us, during the reads, at
   ss_cold_3v6 and ss_cold_bcs. Its bias input had no capacitance, the same fault that stopped
   an offset sample earlier, and it now has the 1 pF of the bias line to its pad like the other
   benches. ss_cold_bcs then read 0 errors, and tt and sf_cold still did, but ss_cold_3v6 ended
   at 319.5 us at node vbn (run at commit d8d3c6e), and the bench with the planted precharge
   fault ended at 330.6 us at tt and 5.5 us at ss_cold. Each end sat just after a control edge,
   where a kit buffer and a shifter flip inside one step, as in the conv bench. Every control
   line of the latch bench now drives the conv bench's edge guards (through a bridge at half
   VDDL), and the bias line gets the same 1 GOhm source resistance as conv's. With both, the
   bench runs to its end at all five corners and at ss_cold_3v6, with and without the fault,
   in about 3 CPU minutes a run (signoff sim, one run a corner, outside CI): 0 errors clean
   and 4 errors with the fault at every one of them. With the autozero shunt's current source
   (commit 6b20424) the faulty run ended once more, at sf_cold at 319.5 us at node vbn, in the
   CI run of that commit. VBN had only the bias cell's own MIM, where the slice carries 40 fF
   of column wiring on it, and the latch bench now has that wire estimate too. It then runs to
   its end at the five corners and at ss_cold_3v6, with and without the fault (0 and 4 errors,
   signoff sim outside CI).

Faults
------

Each planted fault is a patch in tests/faults that the faults check of signoff applies to a copy
of the project. The check then runs the row that must catch it at every corner of that row,
which is all five for both rows below. The figures come from signoff sim on a copy at 71cee41
with the patch applied, outside CI.

Half-width DAC unit (dac_unit, caught by model_inl)
   XR128, the unit between taps 128 and 129, is drawn at w=0.5u, so its drop is 1.97 times the
   mean at tt. The taps above it move by about one LSB, and the spread of the unit drops in the
   model bench's mismatch string (unit_sigma) rises from 0.011 to 0.062, which widens every
   block's DAC draw. The model's INL goes from 0.39 to 1.64 LSB at tt and reads 1.63 to 1.71 LSB
   at the other corners. A model run with unit_sigma held at 0.011 gives 0.77 LSB on the same
   taps, so most of the catch comes from the wider draw. We took the smallest one-unit slip that
   the row caught at every place we tried (units 1, 64, 128, 192 and 254 at tt, 1.59 to
   2.25 LSB, from the bench's two string decks rerun on the clean run's other parameters). A
   unit drawn at l=4u is caught at some places and not at others.

   .. list-table::
      :header-rows: 1

      * - Slip
        - Drop at tt (times the mean)
        - model_inl at tt (LSB)
      * - none
        - 1.00
        - 0.39
      * - XR128 at l=3u
        - 1.44
        - 0.77
      * - XR128 at l=4u
        - 1.87
        - 1.44
      * - XR192 at l=4u
        - 1.87
        - 2.00
      * - XR128 at w=0.5u
        - 1.97
        - 1.64

Precharge drain on SENSE (weak_precharge, caught by latch_pattern)
   The precharge PMOS of column_sense has its drain on SENSE instead of COL, so COL is never
   precharged and each of the four 0s in the pattern reads as a 1. At 71cee41 the latch bench
   reported 4 errors at every corner, against 0 without the fault. In the CI run at 0d57d2c,
   whose latch bench had gained the bias line's 1 pF, the faulty run ended in "timestep too
   small" at node ibias at tt and ss_cold, which signoff counts as no catch. With the edge
   guards on the latch bench's control lines (Latch bench stalled at the bias node, above) it
   reads 4 errors at all five corners.
   A precharge PMOS that is merely weak is not caught. At w=0.3u l=40u it passes about 300 times less current (COL at 1 V, operating
   point at tt), and COL reaches only 2.16 V at tt by the end of the 125 ns gap between reads.
   The device's channel charge then lifts COL to 3.28 V as PRE_N rises (the bench's deck
   rerun with COL saved), and the pattern reads back clean at tt, ss_cold and fs_hot. A
   precharge from VDDL gives 4 errors at four corners, but its run at ss_cold ends in "timestep
   too small" at 633.9 us, and signoff counts a run that breaks off as no catch.

Continuous integration
----------------------

CI over its 200 CPU minutes
   Two green fresh-clone runs of .ci/run took 206.6 and 209.9 CPU minutes (commits 072ed14 and
   8d9a4e5), against the plan's 200 (Architecture, Budgets). Beside conv's five corners (about
   135 CPU minutes) the largest costs were the latch bench, run twice at five corners because
   the precharge fault reruns it (about 33), the model bench, likewise run twice (about 18),
   the offset bench's 30 samples (6) and the ramp buffer bench (4.3, 2.7 of it at ss_cold).
   Measured one bench at a time with /usr/bin/time, outside CI:

   - rbuf at ss_cold spent 121 of its 135 s factoring the string's matrix in Sparse 1.3, 25 ms
     a factorisation. KLU takes 1.3 s for the same points and gives the same figures at the
     five corners and the four crossings (13.98 to 22.01 CPU s a run). At the bench's gmin of
     1e-15 KLU found the AC operating point singular at sf_cold, so the bench takes the default
     gmin; it holds no sense node.
   - The latch bench's maximum step was its printing step of 100 ns, so the two 300 us holds
     took 6,000 steps. At 1 us the run at tt took 178 CPU s instead of 225 and read the same
     errors (0, and 4 with the precharge fault) at the five corners and ss_cold_3v6. A relative
     tolerance of 1e-3, ngspice's own trtol of 7, or both, cut its first 20 us by 25, 20 and 57
     %, but each ended some corner in "timestep too small" (three to six runs of twelve), so
     the bench keeps the project's tolerances: about 170 accepted points an edge go into the
     flip of the kit buffer and shifter at steps of 5 to 10 ps, and the guards add 7 % of the
     points.
   - The offset bench's 30 samples at a 50 ns maximum step instead of 10 ns read within
     0.006 mV of each other sample by sample and took 187 CPU s instead of 361 (sigma 0.5004
     against 0.5006 mV).
   - The model bench's eight offset samples a corner at 50 ns instead of 10 ns moved its
     residue sigma by at most 0.0021 mV and left every printed figure unchanged; its trip deck
     at 50 ns moved the pedestals by up to 0.45 mV and stopped at ff_hot and sf_cold, so it
     keeps 10 ns. With the model's functions static, Icarus runs the 64-block sweep in 24 s
     instead of 33 s a corner with the same transfer file. The bench took 465 CPU s at five
     corners instead of 534.

   With these, .ci/run in a fresh clone at df59bb4 (which also added the delay bench's
   far-side pass) took 36.3 minutes of wall time and 184.4 CPU minutes, and ended in SIGNOFF
   PASS for both configurations with the same codes and power as before and the offset sigma within 0.0002 mV.
   A second run at 1035be9, whose decks and circuits are those of df59bb4, gave the same
   results table in 48.5 minutes and 243 CPU minutes (conv 33.7 to 37.5 minutes a corner),
   while the machine ran about 37 % slower: the rbuf run at tt took 19.7 CPU s after it against
   14.4 three hours before, and conv's KLU operating point on the extracted block 29.2 against
   21.2. A third run at d802226 (design notes only beyond 1035be9) took 41.1 minutes and 214.6
   CPU minutes (conv 30.5 to 32.9 minutes a corner), again with the same results table. The
   budget holds on this machine at the speed of the first run, not when it slows by a sixth or
   more, so it stays in signoff/pending (ci_time).
   A sixth recorded attempt on conv's cost (2026-12-22, eight runs on eight cores, outside CI)
   dropped the guard marks at 1 and 4 ns, the 5 ns train while RAMP slews down and trtol's 7
   for 14. It ran four corners about 30 % cheaper within 1 LSB of every forced code, but ended
   sf_cold in "timestep too small" at 225 us; keeping all six marks ended tt and ss_cold
   instead. The deck stays as landed.
