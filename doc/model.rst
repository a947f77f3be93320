Real-number model
=================

The model (``rtl/model``, top ``khabit_model_top``) converts one block plane by plane, as the
sequencer drives it. For each Gray plane it finds the first boundary whose RAMP level lies above
the comparator's trip, works out when the comparator decides after the step onto that boundary,
and stores the bit below the boundary if the decision comes before BITX moves (1.875 us into the
2 us step), or the bit above it if it comes later. A block whose trip lies below a plane's first
boundary keeps the cleared bit 0, because RAMP reached that boundary in the gap. The eight bits
are decoded from Gray code to binary.

Every parameter comes from block simulations that the ``model`` bench runs at the same corner
(``khabit/model_bench.py``, decks in ``benches/model``). Nothing is cached between corners.

Blocks and equations
--------------------

.. list-table::
   :header-rows: 1

   * - Module
     - Behaviour
     - Parameters, and the simulation that gives them
   * - ``khabit_dac_model``
     - RAMP at each code. A draw scales every unit of the 256-unit string by
       (1 + unit_sigma N(0, 1)) and moves each tap by its share of the total.
     - Taps of ``ramp_dac`` at DC (one operating point), through the DC transfer of
       ``ramp_buffer`` swept from 1.19 to 2.21 V. ``unit_sigma`` is the spread of the unit drops
       along one string drawn with the kit's rppd mismatch (res mismatch section, seed 101).
   * - ``khabit_buffer_model``
     - After a step of V, RAMP slews at ``slew_rate`` until it is within ``slew_rate * tau``,
       then closes with ``tau``. A tail of ``tail_ratio * V`` decays with ``tail_tau``.
     - ``ramp_buffer`` with the 4 pF line, code 64 to 192 through the string's output
       resistance. ``tau`` matches the first time within 1 LSB and the tail matches the error
       0.5 and 1.0 us after the step.
   * - ``khabit_comparator_model``
     - At a constant overdrive V the decision takes ``delay_fixed + charge / V``. The comparator
       integrates from the moment RAMP crosses the trip, so a slow approach costs ``tau`` more
       and the buffer's tail adds its area to ``charge``. Input noise ``noise_rms`` is drawn at
       every decision.
     - One block after autozero at tap 128, RAMP 2 LSB below the trip for 2 us, then steps to
       1, 1.5, 2, 3, 5 and 8 mV of overdrive, least squares against 1/V. ``noise_rms`` is the
       comparator's part of the noise bench.
   * - ``khabit_autozero_model``
     - The pedestal is the parabola through the trips measured after autozero at taps 0, 128
       and 255. Each block draws a residual offset (``residue_sigma``), and each conversion a
       kT/C sample (``ktc_rms``).
     - The same block deck, sweeps at 0.5 and 2 mV/us extrapolated to a static trip. Eight
       mismatch samples (MOS mismatch sections, seeds 201 to 208) give ``residue_sigma``. The
       samples open the switch with a 50 ns edge, because a 5 ns edge stalls the solver in one
       of them at ff_hot, and that edge moves the trip by up to 0.6 mV, so only their spread
       is used.
       ``ktc_rms`` is the kT/C part of the noise bench.

Runs
----

In TEST each block's trip is forced to the tap of its code plus the pedestal at that tap and a
kT/C sample, as the sequencer's FORCE state does it through the autozero path, with the typical
block's offset (no residue). The model prints ``code20``, ``code85``, ``code170`` and ``code235``.

The sweep sets an ideal input on each of 64 blocks, from 2 LSB below VREFL to 2 LSB above VREFH
at 8 inputs an LSB, with the block's DAC draw (seed 11), its residual offset (seed 23) and the
pedestal of the reset code (tap 230). It is the static transfer, without noise, because at this
density single noisy samples cross a transition and read as DNL. With the noise left in, the
model bench read a DNL of 0.75 LSB at tt against 0.25 LSB without it (runs outside CI at
commits 0b3f9d6 and 6e7643a). The curve is written to
``transfer.csv`` (columns ``block``, ``input_mv``, ``code``).

INL, DNL and the pass rule
--------------------------

``khabit/linearity.py`` takes the transition levels from the code histogram of the uniform
sweep. T(k) is the sweep's start plus one step for every sample below code k. DNL(k) is
T(k+1) - T(k) in LSB less one, and INL(k) is T(k) against the line through T(1) and T(255), in
LSB of that line, so gain and offset are taken out. A missing code reads as DNL of -1.

A part passes the tester (``khabit/tester.py``) when each of the four forced codes decodes
within 1 LSB of its target, and every block of the sweep has its INL within 1.5 LSB and no
missing code. The tester also prints the spread of the gain error (fitted LSB against
1000/256 mV) and of the offset (T(1) against VREFL + 1 LSB) over the blocks.

.. list-table::
   :header-rows: 1

   * - Command
     - What it does
   * - ``signoff sim signoff/khabit.toml model --corner CORNER``
     - The model bench at one corner
   * - ``make model-sweep``
     - The model bench at tt, with the curve, the model output and its parameters copied to
       ``build/model``
   * - ``make tester SWEEP=64``
     - The tester's figures and verdict on the first SWEEP blocks of that sweep

Simplifications
---------------

- When the trip lies just above a plane's first boundary, the comparator must flip back while
  RAMP falls in the gap. The model takes that return as complete when WEN rises.
- The buffer's step response is scaled linearly from the largest plane step. Small steps have no
  slew phase in the model, which matches the shape but is not simulated on its own.
- The pedestal at taps other than 0, 128 and 255 is interpolated, and the residual offset
  comes from eight samples, so its sigma is known only to about 25 %.
- The comparator's displacement of SN while RAMP is far below it, and SN droop, are not in the
  model yet.

Results
-------

From ``signoff sim signoff/khabit.toml model --corner CORNER`` at commit c243268, run outside
CI one corner at a time. CPU time is the whole bench (ngspice, Icarus and Python) on a shared
machine.

.. list-table::
   :header-rows: 1

   * - Corner
     - code20
     - code85
     - code170
     - code235
     - INL (LSB)
     - DNL (LSB)
     - CPU (s)
   * - tt
     - 20
     - 84
     - 169
     - 235
     - 0.39
     - 0.25
     - 209
   * - ss_cold
     - 19
     - 85
     - 170
     - 235
     - 0.43
     - 0.25
     - 225
   * - ff_hot
     - 20
     - 85
     - 170
     - 236
     - 0.45
     - 0.38
     - 197
   * - sf_cold
     - 20
     - 84
     - 170
     - 235
     - 0.37
     - 0.25
     - 201
   * - fs_hot
     - 20
     - 85
     - 170
     - 235
     - 0.34
     - 0.25
     - 205

``make tester SWEEP=64`` in a fresh clone at the same commit printed the same tt figures, a
gain error of -0.098 % (sigma 0.015 %), an offset of -0.29 LSB (sigma 0.12 LSB) and PASS. The
forced codes follow the sign of the pedestal at their tap: a trip below the tap decodes one
code low (code85 and code170 at tt), and at ff_hot the pedestal of about +3.7 mV at tap 235 leaves
boundary 236 only 0.2 mV of overdrive, so that late decision decodes code 235 one code high.
