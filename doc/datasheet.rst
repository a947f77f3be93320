KHABIT converter channel: datasheet
===================================

KHABIT converts the four pixels of a 2 x 2 block to 8-bit Gray code with one subthreshold
comparator and four one-bit dynamic latches. A global RAMP, from an 8-bit rppd string DAC and a
Miller buffer, visits the boundaries of one Gray bit plane at a time in steps of 2 us, and a
global BITX line carries the bit of the range below the next boundary. A latch stays transparent
while its pixel's node is above RAMP, so it keeps the BITX value present when RAMP first passes
the node. Between planes the latches are read onto the column, cleared, and reopened. The TEST
pin forces each block's input node from RAMP through the autozero path, so a tester converts
known codes without light.

Every figure below is from the schematic, except in the Layout section, and names the run that
made it. The channel's benches do not use the drawn block yet. The drawn block fails the
forced-code row at four of the five corners and the delay row at ss_cold (signoff/pending,
core_layout). "CI run" is `.ci/run` in a fresh clone at commit df59bb4 (`signoff run
signoff/khabit.toml`, verdict PASS).

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - Parameter
     - Range
   * - Analog supply VDDA
     - 3.0 to 3.6 V
   * - Logic supply VDDL
     - 1.08 to 1.32 V
   * - Temperature
     - 0 to 70 C
   * - Input range (VREFL to VREFH)
     - 1.2 to 2.2 V, 1 LSB = 3.906 mV
   * - Bias current IBIAS
     - 1 uA, from outside
   * - Clock
     - 8 MHz (125 ns)

Block ports
-----------

.. list-table::
   :header-rows: 1

   * - Port
     - Level
     - Function
   * - PD0 to PD3
     - analog
     - photodiode nodes
   * - VRST
     - analog
     - reset level of the photodiodes, at most 2.1 V
   * - SEL0..3, SELB0..3
     - VDDA logic
     - CMOS select of a pixel onto SN
   * - RSTB0..3
     - VDDA logic
     - PMOS reset of a photodiode to VRST, low active
   * - AZ, AZB
     - VDDA logic
     - autozero of the row's comparator onto SN
   * - WEN0..3, CLR0..3, RSEL0..3
     - VDDA logic
     - latch write enable, clear and read select
   * - RDB
     - VDDA logic
     - row read line, pulled low to read
   * - COL
     - analog
     - precharged column line
   * - RAMP, BITX
     - analog, VDDA logic
     - global ramp and bit line
   * - VBN, VBC, VREFL
     - analog
     - bias and reference lines
   * - VDDA, VSS
     - supply
     -

Performance
-----------

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
     - Limit
     - Run
   * - Forced codes 20, 85, 170, 235 at tt
     - 20, 85, 170, 235
     - within 1 LSB
     - CI run, conv
   * - Forced codes, worst at the five corners
     - 19 to 21, 84 to 85, 170, 235 to 236
     - within 1 LSB
     - CI run, conv
   * - Power per block in a conversion, tt (worst of the four, the block forced to 235)
     - 3.82 uW
     - at most 7 uW
     - CI run, conv
   * - Comparator delay at 2 mV overdrive, ss_cold
     - 0.589 us
     - at most 1 us
     - CI run, delay
   * - Comparator delay at 2 mV after RAMP's step from tap 64 to tap 192, ss_cold (SN pulled
       69 mV down before it)
     - 0.384 us
     - at most 1 us (project row)
     - CI run, delay
   * - Least overdrive that decides by 1.875 us, ss_cold
     - 0.7 mV
     - design target 1.3 mV
     - CI run, delay
   * - Smallest VDS margin in the comparator at code 235, ss_cold
     - 0.099 V
     - design contract 0.1 V
     - CI run, delay
   * - Input-referred noise, .noise estimate plus kT/C (worst, ff_hot)
     - 0.688 mV
     - at most 1.0 mV
     - CI run, noise
   * - Autozero loop phase margin (worst, ss_cold)
     - 92.4 deg
     - at least 45 deg
     - CI run, azloop
   * - Offset sigma after autozero, 30 seeded samples at tt
     - 0.50 mV
     - at most 4 mV (stretch 2 mV)
     - CI run, offset
   * - Offset sigma before autozero, same samples
     - 5.6 mV
     - reported
     - CI run, offset
   * - Autozero pedestal at taps 0, 128 and 255, tt without mismatch
     - +0.04, -0.22, +2.14 mV
     - design window -1 to +3 mV
     - pedestal bench at e85e176, run outside CI (no row of the specification reads it)
   * - Ramp buffer error 1 us after a 128 LSB step (worst, fs_hot)
     - 0.017 LSB
     - at most 0.5 LSB
     - CI run, rbuf
   * - Ramp buffer supply current (worst, ff_hot)
     - 38.6 uA
     - at most 60 uA
     - CI run, rbuf
   * - Ramp buffer phase margin with 4 pF (worst, ff_hot)
     - 66.5 deg
     - at least 45 deg
     - CI run, rbuf
   * - Latch pattern errors after a 300 us hold, every corner
     - 0
     - 0
     - CI run, latch

On the schematic each corner's conversion decodes every forced code within 1 LSB. The codes are
20, 85, 170 and 235 at tt, 19, 84, 170 and 235 at ss_cold, 21, 85, 170 and 236 at ff_hot, 20,
85, 170 and 236 at sf_cold and 19, 85, 170 and 235 at fs_hot, and the worst block draws 3.35 to
4.30 uW (CI run, conv). One conversion costs 25.6 to 28.1 CPU minutes a corner on one core (the
same deck at 12e8d17, five corners side by side outside CI), so ``make typ`` takes about half an
hour. The model's forced codes at tt (20, 85, 169, 235) lie within 1 LSB of the transistors'.

Some figures miss their design budgets. SN droops 3.97 mV over 560 us at tap 0 at ff_hot
(budget 0.5 mV, delay bench outside CI). The autozero pedestal leaves its window of -1 to +3 mV
at tap 255 at ff_hot (+3.83 mV) and sf_cold (+3.15 mV), at tap 0 at ss_cold (-1.42 mV, pedestal
bench at e85e176) and at tap 255 at the range crossing ff_hot_wcs (+3.36 mV, b650e2c). At
ff_hot the comparator takes 1.02 us at 2 mV, and at ff_hot_wcs (ff, 70 C, 3.6 V, passives at
wcs) 1.07 us. At ss_cold the comparator's smallest VDS margin is 0.099 V and 0.089 V at the end
of autozero (CI run, delay), against a design contract of 0.1 V. Each stands in
signoff/pending.

Conversion timing
-----------------

In TEST each row is forced in 8.5 us: the DAC settles at the row's code for 4 us, AZ is high for
4 us, and RAMP stays still 0.5 us while the switch opens. Then each of the eight planes takes its
steps of 2 us (1 step in plane 7, 128 in plane 0), BITX changes 125 ns before each step, and a
3 us gap reads the four rows, clears the latches and reopens them with RAMP already at the next
plane's first boundary. The sequencer's gates alone in ngspice take 571 us from start to the
last read, 510 us of them in RAMP steps.

In normal mode the sequencer selects one pixel of every block and resets it together with SN at
the reset code (tap 230), stores the offset, lets it integrate and converts it. The selected
photodiode stays on SN (SEL high) and keeps integrating while the planes are decided, so the
light must be off from the end of integration until BUSY falls; under light each plane sees a
different level, and the code is not the level at the end of integration. The other three
pixels of each block are held in reset (RSTB low, SEL open) from START until BUSY falls, so no
unselected photodiode floats under light.

The sequencer's bench (``benches/logic.sv``, in Icarus) drives a behavioural slice of four
rows (``khabit_slice_model``) from the sequencer's outputs alone. RAMP settles to the ideal tap
as the buffer model does, a comparator flips after the comparator model's delay at its
overdrive, and SN keeps RAMP plus a 1 mV pedestal when AZ opens. The bench converts every code
in TEST, three light levels in normal mode (each a fixed drop of SN when AZ opens, with no
photocurrent during the planes), and conversions after a reset, with START held high and after
TEST changes while idle. It decodes DOUT and counts wrong codes and broken control
rules, for example an unselected pixel out of reset while BUSY is high. It reports 0 failures
over 296 codes in 4 to 9 CPU s (``signoff sim signoff/khabit.toml logic``), and 268 with the
planted fault that moves each BITX change to the clock after its RAMP step.

Curves
------

.. image:: conv_plane.png
   :width: 100%

One bit plane of the conversion (plane 5, four steps of 2 us), from the conv deck at tt run to
80 us (``make plots``, with the deck that the CI run at 1f7f345 wrote, before the shifters
lost their unused complement stages and the autozero shunt its new drive). RAMP visits the boundaries 32, 96, 160 and 224.
Block 1, forced to code 85, holds SN near 1.54 V, and about 40 mV lower while RAMP sits far
below it (design review, case 15). When RAMP steps past SN at the second
boundary, OUT rises and WR falls, so that latch keeps the BITX value set 125 ns before the step
(1, the Gray bit of the range from 32 to 96). After the last step RAMP falls to the next plane's
first boundary and the comparator flips back, with WEN low.

.. image:: model_transfer.png
   :width: 80%

The model's transfer curve for one block at tt, with its INL and DNL, from the model bench of
the CI run. The model takes its DAC taps, buffer settling, comparator delay, noise, offset and
pedestal from block simulations at the same corner (Real-number model). Over the 64 blocks of
the sweep at tt, ``make tester SWEEP=64`` (from a fresh clone at 072ed14, 60 s) reads a worst
INL of 0.37 LSB and DNL of 0.25 LSB, a gain spread of 0.016 % (sigma) and an offset spread of
0.07 LSB (sigma, about 0.03 % of full scale), and passes. The sensor of "A Nyquist-rate pixel-level ADC for CMOS image sensors"
(section A 320x240 Image Sensor) measured an INL of 2.3 LSB, a DNL of 1.2 LSB and gain and
offset fixed-pattern noise of 0.24 % and 0.2 %. Its figures include the photodiodes and the
readout, which the TEST path and the model leave out, and our blocks share one RAMP, so only the
comparator's residual offset and the DAC's unit spread separate them here.

.. image:: offset.png
   :width: 90%

The comparator's offset over the 30 seeded samples at tt, before and after autozero, from the
offset bench of the CI run. Autozero brings the sigma from 5.6 mV to 0.50 mV, against the
specification's 4 mV (stretch 2 mV).

Layout
------

.. image:: block_layout.png
   :width: 100%

The shared-comparator block is drawn by a Magic script (layout/block.tcl). Every transistor and
MIM capacitor comes from the kit's generators, and the script places them and draws each wire
itself. ``make core`` writes the GDS to build/layout/ and judges it with signoff/core.toml.

The block has three device rows, each with a routing channel below it for drains, sources and
bulks and one above it for gates. From the bottom they hold the four latches, the comparator's
NMOS with the NMOS select switches, and the comparator's PMOS with the PMOS select and reset
switches. The MIM capacitors lie over the top gate channel, with CSN on the block axis and two
latch capacitors on either side. A net has one Metal3 track in each channel that it uses, and a
Metal4 spine near the middle of its devices joins its tracks across channels. The block measures
about 112 x 83 um (9,318 um2, CI run at 072ed14).

Matching and symmetry
~~~~~~~~~~~~~~~~~~~~~

The input pair is split into four devices of 2 um in ABBA order (M1 M2 M2 M1), centred on the
block axis, so the two halves share one centroid. A dummy of the same size, with every terminal
on VSS, closes the pair at each end. The Wilson pair MP1 and MP2 is split the same way into four
devices of 8 um about the same axis. The four pixel inputs are mirrored about the axis. Pixels 0
and 1 sit on the left and pixels 2 and 3 on the right, and each select and reset device sits at
the same distance from the axis as its mirror. Every device has its own guard ring. The source
follower MF and the Wilson output device MP3 have wells of their own, 3.5 um from the rest.

SN, the four photodiode nodes and the four storage nodes have a VSS track on either side in
every channel, and a VSS spine on either side. Without these guards the first placement coupled
30 fF from the shunt gate SHG and 20 fF from a storage node onto SN.

Verification
~~~~~~~~~~~~

signoff/core.toml is of kind analog and includes the block's own locked limits
(signoff/core.limits.toml: tt, ss_cold and ff_hot, and the power at rest). The figures below
are from ``make core`` at commit 8c3cc13 unless a row names another run, and the schematic's from
``signoff sim signoff/core.toml idle --corner tt --schematic``.

.. list-table::
   :header-rows: 1

   * - Check
     - Result
     - Run time
   * - DRC, the kit's KLayout decks
     - 0 errors (antenna and density rules not run)
     - 10 to 18 s
   * - LVS, Magic extraction and netgen against the block's schematic without its wire estimate
     - match
     - 2 s
   * - Extraction, capacitance only
     - 628 fF of wiring at 072ed14 (626 fF at 8c3cc13, 457 fF of it to VSS, mostly the guards)
     - 2 s
   * - Block power at rest in a conversion, extracted, tt
     - 3.88 uW at 072ed14 (at most 7 uW; schematic 3.88 uW)
     - 8 to 12 s
   * - CSN's TopMetal1 strap left out (planted fault)
     - caught by LVS
     - 7 s

The autozero switch must turn its PMOS half off (GP past 2.5 V) before the shunt pulls the
middle node to VREFL. On the first drawn block GP carried about 14 fF of wiring, its 25 nA
pull-up lifted it past 2.5 V 717 ns after AZ fell while the shunt closed at 440 ns, and SN moved
by -8.5 mV at the opening (idle bench at tt on the extracted block). The shunt gate now charges a
26 fF MIM from a VBC current source, and the GP driver sits beside the switches it drives. On
the extracted block of commit fd2f9f8 GP is up 115 ns or more before the shunt closes at every
corner and range crossing (Design notes, Autozero switch opened in the wrong order on the drawn
block).

The drawn block's pedestal still differs from the schematic's. Its taps 0 and 128 read +3.6 and
+3.1 mV at tt and up to +5.1 mV at ff_hot, against the designed -1 to +3 mV (signoff/pending,
pedestal_window), so the channel's benches still simulate the block's schematic.

Three recorded attempts have run the channel's benches on the extracted block, outside CI
(doc/attempts, the channel on the extracted block). With a 1e15 ohm shunt on every node for
KLU's operating point, the whole conversion ran to its end at tt in 34.8 CPU minutes and decoded
21, 87, 171 and 236 (block power 3.96 uW), one code outside its window. The extracted
comparator is too slow: at 2 mV of overdrive it does not decide within 2 us at code 20 at tt,
and takes 1.03 us at code 235 at ss_cold, against 0.78 and 0.59 us on the schematic. OUT, the
first stage's high-impedance output, carries 31 fF of wiring that the schematic lacks; with its
terminals drawn side by side it carries 17.9 fF, which still leaves 1.58 us at ss_cold and
costs GP the autozero order at fs_hot and ss_cold_bcs. The extracted noise is 0.284 mV at tt,
because SN's guards add 93 fF to its 80 fF MIM, and the autozero loop's phase margin 88.1 deg.
