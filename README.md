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
From `.ci/run (make test, signoff run on signoff/core.toml and signoff/khabit.toml) in a fresh clone` at commit 3421879, verdict PASS.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Forced code 20 decodes within 1 LSB, typical | at least 19, at most 21 | 20 |  | tt | 20 | 20 | met on the schematic |
| Forced code 85 decodes within 1 LSB, typical | at least 84, at most 86 | 85 |  | tt | 85 | 85 | met on the schematic |
| Forced code 170 decodes within 1 LSB, typical | at least 169, at most 171 | 170 |  | tt | 170 | 170 | met on the schematic |
| Forced code 235 decodes within 1 LSB, typical | at least 234, at most 236 | 235 |  | tt | 235 | 235 | met on the schematic |
| Forced code 20 decodes within 1 LSB | at least 19, at most 21 | 19 |  | ss_cold | 19 | 21 | met on the schematic |
| Forced code 85 decodes within 1 LSB | at least 84, at most 86 | 84 |  | ss_cold | 84 | 85 | met on the schematic |
| Forced code 170 decodes within 1 LSB | at least 169, at most 171 | 170 |  | tt | 170 | 170 | met on the schematic |
| Forced code 235 decodes within 1 LSB | at least 234, at most 236 | 236 |  | ff_hot | 235 | 236 | met on the schematic |
| Power per shared-comparator block during a conversion | at most 7 | 3.818 | uW | tt | 3.818 | 3.818 | met on the schematic |
| Offset sigma after autozero | at most 4 | 0.50043 | mV | tt, sigma of 30 samples | 0.50043 | 0.50043 | met on the schematic |
| Offset sigma after autozero, stretch | at most 2 | 0.50043 | mV | tt, sigma of 30 samples | 0.50043 | 0.50043 | met on the schematic (stretch) |
| Offset sigma before autozero, reported | no limit | 5.5655 | mV | tt, sigma of 30 samples | 5.5655 | 5.5655 | measured on the schematic (stretch) |
| Input-referred noise of comparator and input node (.noise estimate plus autozero kT/C) | at most 1 | 0.68773 | mV | ff_hot | 0.51757 | 0.68773 | met on the schematic |
| Comparator delay at 2 mV overdrive, slow cold | at most 1 | 0.58861 | us | ss_cold | 0.58861 | 0.58861 | met on the schematic |
| Phase margin of the comparator in its autozero loop | at least 45 | 92.437 | deg | ss_cold | 92.437 | 95.769 | met on the schematic |
| Ramp buffer error 1 us after the largest bit-plane step | at most 0.5 | 0.017408 | LSB | fs_hot | 0.009216 | 0.017408 | met on the schematic |
| Ramp buffer supply current | at most 60 | 38.626 | uA | ff_hot | 38.464 | 38.626 | met on the schematic |
| Phase margin of the ramp buffer at unity gain with the 4 pF line | at least 45 | 66.472 | deg | ff_hot | 66.472 | 72.618 | met on the schematic |
| Latch pattern errors after write, hold and read | at most 0 | 0 | bits | tt | 0 | 0 | met on the schematic |
| INL over a 256-level sweep of 64 blocks (model) | at most 1.5 | 0.5316 | LSB | ff_hot | 0.3172 | 0.5316 | met on the model |
| DNL over a 256-level sweep of 64 blocks (model), stretch | at most 0.5 | 0.3777 | LSB | ff_hot | 0.1261 | 0.3777 | met on the model (stretch) |
| Model's code for forced code 20, typical | at least 18, at most 22 | 20 |  | tt | 20 | 20 | met on the model |
| Model's code for forced code 85, typical | at least 83, at most 87 | 85 |  | tt | 85 | 85 | met on the model |
| Model's code for forced code 170, typical | at least 168, at most 172 | 169 |  | tt | 169 | 169 | met on the model |
| Model's code for forced code 235, typical | at least 233, at most 237 | 235 |  | tt | 235 | 235 | met on the model |
| Sequencer bench failures (self-checking, around the model) | at most 0 | 0 |  | Icarus, no corner | 0 | 0 | met |
| Unknown outputs after reset (Icarus) | at most 0 | 0 |  | Icarus, no corner | 0 | 0 | met |
| Worst setup slack, slow and fast corners, 5% derate | at least 0 | 96.958 | ns | slow and fast Liberty (sg13g2_stdcell_slow_1p08V_125C, sg13g2_stdcell_fast_1p32V_m40C) | 96.958 | 96.958 | met |
| Worst hold slack, slow and fast corners, 5% derate | at least 0 | 0.0979 | ns | slow and fast Liberty (sg13g2_stdcell_slow_1p08V_125C, sg13g2_stdcell_fast_1p32V_m40C) | 0.0979 | 0.0979 | met |
| Routing violations after detailed route | at most 0 | 0 |  | slow and fast Liberty (sg13g2_stdcell_slow_1p08V_125C, sg13g2_stdcell_fast_1p32V_m40C) | 0 | 0 | met |
| Comparator delay at 2 mV overdrive after the step from tap 64 to tap 192 | at most 1 | 0.38433 | us | ss_cold | 0.38433 | 0.38433 | met on the schematic |
<!-- end of results -->

The model agrees with the transistors on the four forced codes at tt within 1 LSB (goal
model_agreement_lsb, 1 in the same run). In the same run the drawn block's own configuration, signoff/core.toml, ends in `SIGNOFF PASS core`
(DRC, LVS, extraction, the extracted block's power at rest and the planted CSN fault).

## Commands

| Command | What it does |
|---|---|
| `make typ` | One whole conversion at the typical corner: four blocks sharing RAMP and BITX, forced to codes 20, 85, 170 and 235. It prints the four decoded codes and each block's power, in 24 to 28 minutes on one core (23.7 minutes from a fresh clone at 4774e83, 26.9 CPU minutes for the deck of 12e8d17) |
| `make test` | Builds everything from source, runs pytest, then `signoff run` whole on each configuration in signoff/. On eight cores it took 36.3 minutes of wall time and 184.4 CPU minutes (user and system, /usr/bin/time -v) in a fresh clone at df59bb4, within the plan's 40 minutes and 200 CPU minutes. A second fresh-clone run at 1035be9, which changes no deck, gave the same table in 48.5 minutes and 243 CPU minutes while the machine ran about 37 % slower (a fixed rbuf run took 19.7 CPU s against 14.4 three hours earlier), a third at d802226 took 41.1 minutes and 214.6 CPU minutes, a fourth at b2df6b5, which changes only documents, took 51.8 minutes and 272.4 CPU minutes (conv 37.7 to 40.8 wall minutes a corner, five corners side by side, from the run folders' file times), and a fifth at 3421879, beside the shared lock, took 62.3 minutes and 326.6 CPU minutes (conv 44.0 to 48.4 wall minutes a corner, the same way); earlier runs took 40.4 and 39.7 minutes (207 and 210 CPU minutes) at 072ed14 and 8d9a4e5 |
| `make corners` | Every SPICE bench at all five corners without mismatch, results in build/corners/ |
| `make crossings` | The block benches at the crossings of the supply, temperature and passive ranges (slow and cold at 3.6 V, fast and hot at 3.0 V, passives against the transistors), results in build/crossings/ |
| `make mismatch` | The 30 seeded mismatch samples of the offset bench at tt, results in build/mismatch/ |
| `make flow` | The sequencer through the kit's stock OpenROAD flow, in build/flow/ |
| `make model-sweep` | The real-number model's 256-level transfer curve at tt, in build/model/ |
| `make tester SWEEP=64` | Codes, INL, DNL and the gain and offset spread of 64 model blocks, then PASS or FAIL |
| `make plots RUN=...` | The datasheet's plots in doc/ from the folder of a whole signoff run, rerunning its conv deck at tt to 80 us for the plane plot (needs matplotlib) |
| `make core` | Draws the shared-comparator block in Magic, then `signoff run signoff/core.toml`: DRC, LVS, extraction, the extracted block at rest and the planted CSN fault |
| `make layout-png` | The datasheet's picture of the drawn block, doc/block_layout.png |

The channel's benches still simulate the block's schematic, and the drawn block fails the
forced-code row at four of the five corners and the delay row at ss_cold; signoff/pending
(core_layout) says what remains.

## Tools

The project needs these tools on the PATH: `signoff` (the project's sign-off, which runs the
benches at every corner and judges each figure against the specification), ngspice 45 with
XSPICE, Yosys with read_slang, OpenROAD with the stock flow under `$FLOW_HOME`, KLayout, Magic and
netgen, Icarus Verilog, Python 3.11 with pytest, and the IHP SG13G2 kit
under `$PDK_ROOT`. `.ci/run` installs pytest and checks for the rest. `make plots` also needs matplotlib, which
CI does not use. The last line of
`signoff run` is its verdict, and only `SIGNOFF PASS` is signed off.

## Layout of the repository

| Folder | Contents |
|---|---|
| spice/ | One SPICE subcircuit a block, and the block and slice levels above |
| benches/ | ngspice benches, the photodiode bench model, the conv bench's sequencer wrapper, and the sequencer's logic bench and reset test |
| rtl/ | The sequencer in SystemVerilog, and in rtl/model the real-number model and the behavioural slice of the logic bench |
| khabit/ | Python measurements: Gray decoding, the conv bench's decode, the model bench, INL and DNL, and the tester's rule |
| layout/ | The Magic script that draws the shared-comparator block |
| tools/ | Generators: the ramp DAC netlist, the sequencer's XSPICE netlist, this README's table, the plots and the layout picture |
| signoff/ | The signoff configurations (the channel, and the drawn block), the locked limits, the range crossings and the pending list |
| tests/ | pytest tests, with their inputs in tests/cases/, and the planted faults' patches in tests/faults/ |
| doc/ | Datasheet, design review, design notes |
