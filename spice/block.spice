* shared-comparator block: four pixels, one comparator, four bit latches
.subckt block PD0 PD1 PD2 PD3 VRST SEL0 SEL1 SEL2 SEL3 SELB0 SELB1 SELB2 SELB3
+ RSTB0 RSTB1 RSTB2 RSTB3 AZ AZB WEN0 WEN1 WEN2 WEN3 CLR0 CLR1 CLR2 CLR3
+ RSEL0 RSEL1 RSEL2 RSEL3 RDB COL RAMP BITX VBN VBC VREFL VDDA VSS

XPIX PD0 PD1 PD2 PD3 SN SEL0 SEL1 SEL2 SEL3 SELB0 SELB1 SELB2 SELB3
+ RSTB0 RSTB1 RSTB2 RSTB3 VRST VDDA VSS pixel_input

* the autozero switch closes onto SN from outside the amplifier
XCMP RAMP SN SN AZ AZB WR VBN VBC VREFL VDDA VSS comparator

XL0 BITX WR WEN0 CLR0 RSEL0 RDB COL VDDA VSS bit_latch
XL1 BITX WR WEN1 CLR1 RSEL1 RDB COL VDDA VSS bit_latch
XL2 BITX WR WEN2 CLR2 RSEL2 RDB COL VDDA VSS bit_latch
XL3 BITX WR WEN3 CLR3 RSEL3 RDB COL VDDA VSS bit_latch

* wire estimate, WR across the four latches
CWR WR VSS 5f

.ends block
