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
   full dummies on both devices overshot to +2.6, -0.8 and -4.3 mV (offset bench). A wider
   SN-side NMOS with one NMOS dummy gated by the PMOS gate signal gives +1.6, 0.0 and +2.6 mV.

Slow output with wide devices
   Input, Wilson and cascode devices of 10 um put 40 to 50 fF on OUT and the cascode node,
   and the delay at code 235 was 2.3 us (delay bench). Smaller devices bring it to 0.77 us.

Output polarity
   A starved inverter followed by one inverter gives WR = OUT, which closes the latch before
   the crossing. The chain has a third inverter, so WR = NOT OUT (design review, case 11).

Simulation of the held sense node
---------------------------------

gmin drained SN
   ngspice's default gmin of 1e-12 S across every junction drew about 3 pA from the floating
   SN, a droop of 2.8 mV in 50 us, where the real leakage is femtoamps. Every bench now runs
   with gmin = 1e-15 (set once in signoff/khabit.toml).

Offset sweep lag
   A slow RAMP sweep reads the trip 0.6 to 1 mV late, because the comparator needs time to
   flip at small overdrive. The offset and delay benches sweep at two rates, s and 4 s, and
   take 2 v(s) - v(4 s).

Whole-slice conversion bench
----------------------------

Cosimulated sequencer could not step back
   With the sequencer in d_cosim on Icarus, every analog time step that ngspice rejected after
   the Verilog side had passed a clock edge ended in "time reversal in Icarus Shim VPI", and the
   analog solution broke down 1 ns later (conv bench, 10.7 us). XSPICE's own digital gates
   step back with the analog solver. The bench now runs the synthesised sequencer (Yosys, then
   tools/seq2xspice.py) as XSPICE gates, with the 8 MHz clock from an XSPICE oscillator.

Bridge edges of 1 to 2 ns stalled the solver
   With the digital-to-analog bridges at 1 or 2 ns edges, the step after an edge that flipped
   several level shifters at once ran into "timestep too small" (conv bench at 2.06 us).
   Bridges at 10 ns edges pass, and the kit buffer after each bridge gives the shifter its
   real edge.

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
