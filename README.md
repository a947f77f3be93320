# KHABIT

KHABIT is a pixel-level Nyquist converter channel for a capsule-endoscope image sensor, drawn at
transistor level in IHP SG13G2. Four pixels share one subthreshold comparator, and each pixel has
a one-bit dynamic latch. A global staircase RAMP visits the Gray-code boundaries of one bit plane
at a time while BITX carries the bit of the range below the next boundary, so every latch ends a
plane holding its pixel's Gray bit. This multi-channel bit-serial (MCBS) scheme follows "A
Nyquist-rate pixel-level ADC for CMOS image sensors", section MCBS ADC Operation. Eight planes take
255 steps of 2 us. A tester reaches every block without light: the TEST pin forces each input
node from RAMP through the autozero path.

```
 CLK RST_N TEST START           VREFH VREFL             IBIAS
      |                             |     |                |
 +----v------+  1.2 V  +--------+   v     v           +----v---+  VBN, VBC
 | sequencer |-------->| kit    |  [ ramp DAC ]       |  bias  |----------+
 | (1.2 V)   | D<7:0>  | buffer |   256 rppd units    +--------+          |
 +-----^-----+ BITX .. | + level|   510-switch tree        |              |
       |               | shift  |        |          [ ramp buffer ]--RAMP-+-- 4 pF line
       | COLBIT        +--------+        +-------------> two-stage Miller OTA, unity gain
       |                    | BITX SEL RSTB WEN CLR RSEL PRE_N (column), AZ RDB (row)
 +-----+--------+           v
 | column sense |<--COL--[ block ] x 4 rows: PD0..PD3 -> pixel input -> SN
 +--------------+          comparator (RAMP vs SN, autozero onto SN) -> four bit latches
```

## Results

Only a run whose last line is `SIGNOFF PASS` is signed off. Rows that are not met yet, and parts
that are not built yet, stand in [signoff/pending](signoff/pending) with their reasons; a run with
open items ends in `SIGNOFF OPEN`.

<!-- results: written by tools/results_table.py -->
No run recorded yet.
<!-- end of results -->

## Commands

| Command | What it does |
|---|---|
| `make typ` | One whole conversion at the typical corner: four blocks sharing RAMP and BITX, forced to codes 20, 85, 170 and 235 |
| `make test` | Builds everything from source, runs pytest, then `signoff run` whole on each configuration in signoff/ |

`make corners`, `make mismatch`, `make core`, `make model-sweep` and `make tester` are not built
yet; signoff/pending lists them.

## Tools

The project needs these tools on the PATH: `signoff` (the project's sign-off, which runs the
benches at every corner and judges each figure against the specification), ngspice 45 with
XSPICE, Yosys with read_slang, Icarus Verilog, Python 3.11 with pytest, and the IHP SG13G2 kit
under `$PDK_ROOT`. `.ci/run` installs pytest and checks for the rest. The last line of
`signoff run` is its verdict, and only `SIGNOFF PASS` is signed off.

## Layout of the repository

| Folder | Contents |
|---|---|
| spice/ | One SPICE subcircuit a block, and the block and slice levels above |
| benches/ | ngspice benches, the photodiode bench model and the bench's sequencer wrapper |
| rtl/ | The sequencer in SystemVerilog |
| khabit/ | Python measurements: Gray decoding and the conv bench's decode |
| tools/ | Generators: the ramp DAC netlist, the sequencer's XSPICE netlist, this README's table |
| signoff/ | The signoff configuration, the locked limits and the pending list |
| tests/ | pytest tests, with their inputs in tests/cases/ |
| doc/ | Design review, design notes |
