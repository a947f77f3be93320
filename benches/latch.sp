KHABIT latch: one block writes a pattern and its complement, holds 300 us, reads through the column sense

.include spice/block.spice
.include benches/photodiode.spice
.include benches/edge_guard.spice

.param lsb=3.90625m
.param vmid={1.2+128*lsb}
.param vwrite={vmid-50m} vhold={vmid+50m}

* supplies, bias and references
* The supplies ramp up from zero because no DC operating point converges with SN floating
* behind the open autozero switch and the shifters' cross-coupled pairs undecided. They
* drive vdda and vddl directly: any series resistance there stalled the run when WR or
* the read lines switched after the long hold.
VDDA vdda 0 PWL(0 0 0.2u {vdd})
VDDL vddl 0 PWL(0 0 0.2u {vddl})
IBIAS vdda ibias 1u
RIBIAS vdda ibias 1G
* bias line to the pad, 1 pF
* Without it IBIAS is a node of a few fF behind 35 kOhm, and the run stalled there at the
* reads after the hold at 0 C (3.6 V, and 3.0 V with fast passives).
CIBIAS ibias 0 1p
XBIAS ibias vbn vbc vdda 0 bias
VREFLS vrefl_s 0 1.2
RREFL vrefl_s vrefl 1k
VRSTS vrst_s 0 1.7
RRST vrst_s vrst 1k

* kit buffer at VDDL, then the shifter up to VDDA
.subckt drive IN Y YB VDDL VDDA VSS
RS IN INR 1k
XBUF AL INR VDDL VSS sg13g2_buf_1
XLS AL Y YB VDDL VDDA VSS level_shifter
.ends drive

* sequencer stand-in at VDDL
* Write slots are 3 us apart from 7 us (1011) and from 322 us (0100), reads 500 ns apart
* from 318.5 us and 633.5 us. In each slot BITX turns to the complement 0.6 us after RAMP
* rises and while WEN<p> is still high, so the bit is held by WR alone.
VCLR0 clr0_s 0 PWL(0u 0 0.5u 0 0.51u {vddl} 1u {vddl} 1.01u 0 320.5u 0 320.51u {vddl} 320.75u
+ {vddl} 320.76u 0 635.5u 0 635.51u {vddl} 635.75u {vddl} 635.76u 0)
VCLR1 clr1_s 0 PWL(0u 0 0.5u 0 0.51u {vddl} 1u {vddl} 1.01u 0 320.5u 0 320.51u {vddl} 320.75u
+ {vddl} 320.76u 0 635.5u 0 635.51u {vddl} 635.75u {vddl} 635.76u 0)
VCLR2 clr2_s 0 PWL(0u 0 0.5u 0 0.51u {vddl} 1u {vddl} 1.01u 0 320.5u 0 320.51u {vddl} 320.75u
+ {vddl} 320.76u 0 635.5u 0 635.51u {vddl} 635.75u {vddl} 635.76u 0)
VCLR3 clr3_s 0 PWL(0u 0 0.5u 0 0.51u {vddl} 1u {vddl} 1.01u 0 320.5u 0 320.51u {vddl} 320.75u
+ {vddl} 320.76u 0 635.5u 0 635.51u {vddl} 635.75u {vddl} 635.76u 0)
VBITX bitx_s 0 PWL(0u 0 7u 0 7.01u {vddl} 8.8u {vddl} 8.81u 0 11.8u 0 11.81u {vddl} 14.8u
+ {vddl} 14.81u 0 16u 0 16.01u {vddl} 17.8u {vddl} 17.81u 0 315.5u 0 315.51u {vddl} 317.7u
+ {vddl} 317.71u 0 323.8u 0 323.81u {vddl} 326.8u {vddl} 326.81u 0 329.8u 0 329.81u {vddl} 331u
+ {vddl} 331.01u 0 332.8u 0 332.81u {vddl} 334u {vddl} 334.01u 0 630.5u 0 630.51u {vddl} 632.7u
+ {vddl} 632.71u 0)
VWEN0 wen0_s 0 PWL(0u 0 7.2u 0 7.21u {vddl} 9.2u {vddl} 9.21u 0 315.7u 0 315.71u {vddl} 317.3u
+ {vddl} 317.31u 0 322.2u 0 322.21u {vddl} 324.2u {vddl} 324.21u 0 630.7u 0 630.71u {vddl}
+ 632.3u {vddl} 632.31u 0)
VWEN1 wen1_s 0 PWL(0u 0 10.2u 0 10.21u {vddl} 12.2u {vddl} 12.21u 0 315.7u 0 315.71u {vddl}
+ 317.3u {vddl} 317.31u 0 325.2u 0 325.21u {vddl} 327.2u {vddl} 327.21u 0 630.7u 0 630.71u
+ {vddl} 632.3u {vddl} 632.31u 0)
VWEN2 wen2_s 0 PWL(0u 0 13.2u 0 13.21u {vddl} 15.2u {vddl} 15.21u 0 315.7u 0 315.71u {vddl}
+ 317.3u {vddl} 317.31u 0 328.2u 0 328.21u {vddl} 330.2u {vddl} 330.21u 0 630.7u 0 630.71u
+ {vddl} 632.3u {vddl} 632.31u 0)
VWEN3 wen3_s 0 PWL(0u 0 16.2u 0 16.21u {vddl} 18.2u {vddl} 18.21u 0 315.7u 0 315.71u {vddl}
+ 317.3u {vddl} 317.31u 0 331.2u 0 331.21u {vddl} 333.2u {vddl} 333.21u 0 630.7u 0 630.71u
+ {vddl} 632.3u {vddl} 632.31u 0)
VWRO wro_s 0 PWL(0u 0 315.9u 0 315.91u {vddl} 316.9u {vddl} 316.91u 0 630.9u 0 630.91u {vddl}
+ 631.9u {vddl} 631.91u 0)
VRSEL0 rsel0_s 0 PWL(0u 0 318.5u 0 318.51u {vddl} 318.875u {vddl} 318.885u 0 633.5u 0 633.51u
+ {vddl} 633.875u {vddl} 633.885u 0)
VRSEL1 rsel1_s 0 PWL(0u 0 319u 0 319.01u {vddl} 319.375u {vddl} 319.385u 0 634u 0 634.01u
+ {vddl} 634.375u {vddl} 634.385u 0)
VRSEL2 rsel2_s 0 PWL(0u 0 319.5u 0 319.51u {vddl} 319.875u {vddl} 319.885u 0 634.5u 0 634.51u
+ {vddl} 634.875u {vddl} 634.885u 0)
VRSEL3 rsel3_s 0 PWL(0u 0 320u 0 320.01u {vddl} 320.375u {vddl} 320.385u 0 635u 0 635.01u
+ {vddl} 635.375u {vddl} 635.385u 0)
VPRE pre_s 0 PWL(0u 0 318.5u 0 318.51u {vddl} 318.875u {vddl} 318.885u 0 319u 0 319.01u {vddl}
+ 319.375u {vddl} 319.385u 0 319.5u 0 319.51u {vddl} 319.875u {vddl} 319.885u 0 320u 0 320.01u
+ {vddl} 320.375u {vddl} 320.385u 0 633.5u 0 633.51u {vddl} 633.875u {vddl} 633.885u 0 634u 0
+ 634.01u {vddl} 634.375u {vddl} 634.385u 0 634.5u 0 634.51u {vddl} 634.875u {vddl} 634.885u 0
+ 635u 0 635.01u {vddl} 635.375u {vddl} 635.385u 0)
VRDB rdb_s 0 PWL(0u {vddl} 318.5u {vddl} 318.51u 0 318.875u 0 318.885u {vddl} 319u {vddl}
+ 319.01u 0 319.375u 0 319.385u {vddl} 319.5u {vddl} 319.51u 0 319.875u 0 319.885u {vddl} 320u
+ {vddl} 320.01u 0 320.375u 0 320.385u {vddl} 633.5u {vddl} 633.51u 0 633.875u 0 633.885u
+ {vddl} 634u {vddl} 634.01u 0 634.375u 0 634.385u {vddl} 634.5u {vddl} 634.51u 0 634.875u 0
+ 634.885u {vddl} 635u {vddl} 635.01u 0 635.375u 0 635.385u {vddl})
VAZ az_s 0 PWL(0u 0 1.5u 0 1.51u {vddl} 5.5u {vddl} 5.51u 0)
VTEST test_s 0 0

* a step guard on every control line, as in the whole-conversion bench
aguard_sense [clr0_s clr1_s clr2_s clr3_s bitx_s wen0_s wen1_s wen2_s wen3_s wro_s
+ rsel0_s rsel1_s rsel2_s rsel3_s pre_s rdb_s az_s]
+ [gclr0 gclr1 gclr2 gclr3 gbitx gwen0 gwen1 gwen2 gwen3 gwro
+ grsel0 grsel1 grsel2 grsel3 gpre grdb gaz] guard_sense
.model guard_sense adc_bridge in_low={vddl/2} in_high={vddl/2}
XGclr0 gclr0 edge_guard
XGclr1 gclr1 edge_guard
XGclr2 gclr2 edge_guard
XGclr3 gclr3 edge_guard
XGbitx gbitx edge_guard
XGwen0 gwen0 edge_guard
XGwen1 gwen1 edge_guard
XGwen2 gwen2 edge_guard
XGwen3 gwen3 edge_guard
XGwro gwro edge_guard
XGrsel0 grsel0 edge_guard
XGrsel1 grsel1 edge_guard
XGrsel2 grsel2 edge_guard
XGrsel3 grsel3 edge_guard
XGpre gpre edge_guard
XGrdb grdb edge_guard
XGaz gaz edge_guard

* control drivers
XDBITX bitx_s bitx bitxb vddl vdda 0 drive
XDWEN0 wen0_s wen0 wenb0 vddl vdda 0 drive
XDWEN1 wen1_s wen1 wenb1 vddl vdda 0 drive
XDWEN2 wen2_s wen2 wenb2 vddl vdda 0 drive
XDWEN3 wen3_s wen3 wenb3 vddl vdda 0 drive
XDCLR0 clr0_s clr0 clrb0 vddl vdda 0 drive
XDCLR1 clr1_s clr1 clrb1 vddl vdda 0 drive
XDCLR2 clr2_s clr2 clrb2 vddl vdda 0 drive
XDCLR3 clr3_s clr3 clrb3 vddl vdda 0 drive
XDRSEL0 rsel0_s rsel0 rselb0 vddl vdda 0 drive
XDRSEL1 rsel1_s rsel1 rselb1 vddl vdda 0 drive
XDRSEL2 rsel2_s rsel2 rselb2 vddl vdda 0 drive
XDRSEL3 rsel3_s rsel3 rselb3 vddl vdda 0 drive
XDPRE pre_s pre_n pre vddl vdda 0 drive
XDRDB rdb_s rdb rd vddl vdda 0 drive
XDAZ az_s az azb vddl vdda 0 drive

* TEST mode: select open, reset closed
XDSEL test_s sel selb vddl vdda 0 drive
XDRST test_s rstb rst vddl vdda 0 drive

* the block under test
XBLK pd0 pd1 pd2 pd3 vrst sel sel sel sel selb selb selb selb rstb rstb rstb rstb
+ az azb wen0 wen1 wen2 wen3 clr0 clr1 clr2 clr3 rsel0 rsel1 rsel2 rsel3 rdb col ramp bitx
+ vbn vbc vrefl vdda 0 block

XPD0 pd0 0 photodiode
XPD1 pd1 0 photodiode
XPD2 pd2 0 photodiode
XPD3 pd3 0 photodiode

* RAMP into the global line, 50 mV below SN to write and 50 mV above to hold
VRAMP ramp_s 0 PWL(0u {vmid} 6u {vmid} 6.02u {vwrite} 8.2u {vwrite} 8.22u {vhold} 9.5u {vhold}
+ 9.52u {vwrite} 11.2u {vwrite} 11.22u {vhold} 12.5u {vhold} 12.52u {vwrite} 14.2u {vwrite}
+ 14.22u {vhold} 15.5u {vhold} 15.52u {vwrite} 17.2u {vwrite} 17.22u {vhold} 321.5u {vhold}
+ 321.52u {vwrite} 323.2u {vwrite} 323.22u {vhold} 324.5u {vhold} 324.52u {vwrite} 326.2u
+ {vwrite} 326.22u {vhold} 327.5u {vhold} 327.52u {vwrite} 329.2u {vwrite} 329.22u {vhold}
+ 330.5u {vhold} 330.52u {vwrite} 332.2u {vwrite} 332.22u {vhold})
RRAMP ramp_s ramp 2k
CRAMP ramp 0 4p

* the other three rows of the column
* Their write enable is a bench pulse that stores a fresh 1 in all twelve just before each
* readout. With RSEL<p> high, a row that holds 1 pulls COL back up once COL falls a
* threshold below its stored level, which is the hardest case for reading a 1.
XDWRO wro_s wro wrob vddl vdda 0 drive
XDRDX vddl rdbx rdx vddl vdda 0 drive
XO10 bitx wro wen0 clr0 rsel0 rdbx col vdda 0 bit_latch
XO11 bitx wro wen1 clr1 rsel1 rdbx col vdda 0 bit_latch
XO12 bitx wro wen2 clr2 rsel2 rdbx col vdda 0 bit_latch
XO13 bitx wro wen3 clr3 rsel3 rdbx col vdda 0 bit_latch
XO20 bitx wro wen0 clr0 rsel0 rdbx col vdda 0 bit_latch
XO21 bitx wro wen1 clr1 rsel1 rdbx col vdda 0 bit_latch
XO22 bitx wro wen2 clr2 rsel2 rdbx col vdda 0 bit_latch
XO23 bitx wro wen3 clr3 rsel3 rdbx col vdda 0 bit_latch
XO30 bitx wro wen0 clr0 rsel0 rdbx col vdda 0 bit_latch
XO31 bitx wro wen1 clr1 rsel1 rdbx col vdda 0 bit_latch
XO32 bitx wro wen2 clr2 rsel2 rdbx col vdda 0 bit_latch
XO33 bitx wro wen3 clr3 rsel3 rdbx col vdda 0 bit_latch

* column sense into one sequencer input
XCS col pre_n colbit vddl vdda 0 column_sense
XSEQ colbit_in colbit vddl 0 sg13g2_buf_1
CSEQ colbit_in 0 2f

* wire estimates, as in the slice
CBITX bitx 0 60f
CCOL col 0 30f
CWEN0 wen0 0 20f
CWEN1 wen1 0 20f
CWEN2 wen2 0 20f
CWEN3 wen3 0 20f
CCLR0 clr0 0 20f
CCLR1 clr1 0 20f
CCLR2 clr2 0 20f
CCLR3 clr3 0 20f
CRSEL0 rsel0 0 20f
CRSEL1 rsel1 0 20f
CRSEL2 rsel2 0 20f
CRSEL3 rsel3 0 20f
CRDB rdb 0 20f
CVBN vbn 0 40f

* A maximum step of 1 us (the tran line) lets the two 300 us holds pass in a few hundred steps;
* every edge and read is a breakpoint of its own source.
.control
save v(colbit) v(col) v(vddl) v(xblk.xl0.store)
tran 1u 636u

* COLBIT 250 ns into each read, 1011 then 0100
meas tran vl find v(vddl) at=318u
let one = 0.8 * vl
let zero = 0.2 * vl
meas tran a0 find v(colbit) at=318.75u
meas tran a1 find v(colbit) at=319.25u
meas tran a2 find v(colbit) at=319.75u
meas tran a3 find v(colbit) at=320.25u
meas tran b0 find v(colbit) at=633.75u
meas tran b1 find v(colbit) at=634.25u
meas tran b2 find v(colbit) at=634.75u
meas tran b3 find v(colbit) at=635.25u
let errors = (a0 lt one) + (a1 gt zero) + (a2 lt one) + (a3 lt one) + (b0 gt zero) + (b1 lt one) + (b2 gt zero) + (b3 gt zero)
echo "errors = $&errors"

* margins: the oldest 1 during its read, COL 150 ns into each read of a 1, COL through each read of a 0
meas tran store1_v min v(xblk.xl0.store) from=318.5u to=318.875u
meas tran ca0 find v(col) at=318.65u
meas tran ca2 find v(col) at=319.65u
meas tran ca3 find v(col) at=320.15u
meas tran cb1 find v(col) at=634.15u
let top02 = (ca0 + ca2 + abs(ca0 - ca2)) / 2
let top31 = (ca3 + cb1 + abs(ca3 - cb1)) / 2
let col1_v = (top02 + top31 + abs(top02 - top31)) / 2
echo "col1_v = $&col1_v"
meas tran ma1 min v(col) from=319u to=319.375u
meas tran mb0 min v(col) from=633.5u to=633.875u
meas tran mb2 min v(col) from=634.5u to=634.875u
meas tran mb3 min v(col) from=635u to=635.375u
let bottom10 = (ma1 + mb0 - abs(ma1 - mb0)) / 2
let bottom23 = (mb2 + mb3 - abs(mb2 - mb3)) / 2
let col0_v = (bottom10 + bottom23 - abs(bottom10 - bottom23)) / 2
echo "col0_v = $&col0_v"
.endc
.end
