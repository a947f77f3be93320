* column slice of four block rows with the global ramp, bias, drivers and column sense

* kit buffer at VDDL, then the shifter up to VDDA
* Lines whose complement nothing uses get the shifter without its complement output.
.subckt level_drive A Y YB VDDL VDDA VSS
XBUF AL A VDDL VSS sg13g2_buf_1
XLS AL Y YB VDDL VDDA VSS level_shifter
.ends level_drive

.subckt level_drive_single A Y VDDL VDDA VSS
XBUF AL A VDDL VSS sg13g2_buf_1
XLS AL Y NXB VDDL VDDA VSS level_shifter_core
.ends level_drive_single

.subckt slice D0L D1L D2L D3L D4L D5L D6L D7L BITXL
+ SEL0L SEL1L SEL2L SEL3L RSTB0L RSTB1L RSTB2L RSTB3L WEN0L WEN1L WEN2L WEN3L
+ CLR0L CLR1L CLR2L CLR3L RSEL0L RSEL1L RSEL2L RSEL3L PRENL AZ0L AZ1L AZ2L AZ3L
+ RDB0L RDB1L RDB2L RDB3L COLBIT
+ PD00 PD01 PD02 PD03 PD10 PD11 PD12 PD13 PD20 PD21 PD22 PD23 PD30 PD31 PD32 PD33
+ VRST VREFH VREFL IBIAS VDDA0 VDDA1 VDDA2 VDDA3 VDDA VDDL VSS

* DAC code
XD0 D0L D0 DB0 VDDL VDDA VSS level_drive
XD1 D1L D1 DB1 VDDL VDDA VSS level_drive
XD2 D2L D2 DB2 VDDL VDDA VSS level_drive
XD3 D3L D3 DB3 VDDL VDDA VSS level_drive
XD4 D4L D4 DB4 VDDL VDDA VSS level_drive
XD5 D5L D5 DB5 VDDL VDDA VSS level_drive
XD6 D6L D6 DB6 VDDL VDDA VSS level_drive
XD7 D7L D7 DB7 VDDL VDDA VSS level_drive

* global column controls
XBITX BITXL BITX VDDL VDDA VSS level_drive_single
XPRE PRENL PRE_N VDDL VDDA VSS level_drive_single
XSEL0 SEL0L SEL0 SELB0 VDDL VDDA VSS level_drive
XSEL1 SEL1L SEL1 SELB1 VDDL VDDA VSS level_drive
XSEL2 SEL2L SEL2 SELB2 VDDL VDDA VSS level_drive
XSEL3 SEL3L SEL3 SELB3 VDDL VDDA VSS level_drive
XRST0 RSTB0L RSTB0 VDDL VDDA VSS level_drive_single
XRST1 RSTB1L RSTB1 VDDL VDDA VSS level_drive_single
XRST2 RSTB2L RSTB2 VDDL VDDA VSS level_drive_single
XRST3 RSTB3L RSTB3 VDDL VDDA VSS level_drive_single
XWEN0 WEN0L WEN0 VDDL VDDA VSS level_drive_single
XWEN1 WEN1L WEN1 VDDL VDDA VSS level_drive_single
XWEN2 WEN2L WEN2 VDDL VDDA VSS level_drive_single
XWEN3 WEN3L WEN3 VDDL VDDA VSS level_drive_single
XCLR0 CLR0L CLR0 VDDL VDDA VSS level_drive_single
XCLR1 CLR1L CLR1 VDDL VDDA VSS level_drive_single
XCLR2 CLR2L CLR2 VDDL VDDA VSS level_drive_single
XCLR3 CLR3L CLR3 VDDL VDDA VSS level_drive_single
XRSEL0 RSEL0L RSEL0 VDDL VDDA VSS level_drive_single
XRSEL1 RSEL1L RSEL1 VDDL VDDA VSS level_drive_single
XRSEL2 RSEL2L RSEL2 VDDL VDDA VSS level_drive_single
XRSEL3 RSEL3L RSEL3 VDDL VDDA VSS level_drive_single

* row controls
XAZ0 AZ0L AZ0 AZB0 VDDL VDDA VSS level_drive
XAZ1 AZ1L AZ1 AZB1 VDDL VDDA VSS level_drive
XAZ2 AZ2L AZ2 AZB2 VDDL VDDA VSS level_drive
XAZ3 AZ3L AZ3 AZB3 VDDL VDDA VSS level_drive
XRDB0 RDB0L RDB0 VDDL VDDA VSS level_drive_single
XRDB1 RDB1L RDB1 VDDL VDDA VSS level_drive_single
XRDB2 RDB2L RDB2 VDDL VDDA VSS level_drive_single
XRDB3 RDB3L RDB3 VDDL VDDA VSS level_drive_single

* ramp
XBIAS IBIAS VBN VBC VDDA VSS bias
XDAC D0 D1 D2 D3 D4 D5 D6 D7 DB0 DB1 DB2 DB3 DB4 DB5 DB6 DB7 VREFH VREFL DACOUT VDDA VSS ramp_dac
XRB DACOUT RAMP RAMP VBN VDDA VSS ramp_buffer

* four rows on one column
XB0 PD00 PD01 PD02 PD03 VRST SEL0 SEL1 SEL2 SEL3 SELB0 SELB1 SELB2 SELB3 RSTB0 RSTB1 RSTB2 RSTB3
+ AZ0 AZB0 WEN0 WEN1 WEN2 WEN3 CLR0 CLR1 CLR2 CLR3 RSEL0 RSEL1 RSEL2 RSEL3 RDB0 COL RAMP BITX
+ VBN VBC VREFL VDDA0 VSS block
XB1 PD10 PD11 PD12 PD13 VRST SEL0 SEL1 SEL2 SEL3 SELB0 SELB1 SELB2 SELB3 RSTB0 RSTB1 RSTB2 RSTB3
+ AZ1 AZB1 WEN0 WEN1 WEN2 WEN3 CLR0 CLR1 CLR2 CLR3 RSEL0 RSEL1 RSEL2 RSEL3 RDB1 COL RAMP BITX
+ VBN VBC VREFL VDDA1 VSS block
XB2 PD20 PD21 PD22 PD23 VRST SEL0 SEL1 SEL2 SEL3 SELB0 SELB1 SELB2 SELB3 RSTB0 RSTB1 RSTB2 RSTB3
+ AZ2 AZB2 WEN0 WEN1 WEN2 WEN3 CLR0 CLR1 CLR2 CLR3 RSEL0 RSEL1 RSEL2 RSEL3 RDB2 COL RAMP BITX
+ VBN VBC VREFL VDDA2 VSS block
XB3 PD30 PD31 PD32 PD33 VRST SEL0 SEL1 SEL2 SEL3 SELB0 SELB1 SELB2 SELB3 RSTB0 RSTB1 RSTB2 RSTB3
+ AZ3 AZB3 WEN0 WEN1 WEN2 WEN3 CLR0 CLR1 CLR2 CLR3 RSEL0 RSEL1 RSEL2 RSEL3 RDB3 COL RAMP BITX
+ VBN VBC VREFL VDDA3 VSS block

XCS COL PRE_N COLBIT VDDL VDDA VSS column_sense

* wire estimates: RAMP is the array-wide line, the rest run the height of the slice
CRAMP RAMP VSS 4p
CBITX BITX VSS 60f
CCOL COL VSS 30f
CVBN VBN VSS 40f
CWEN0 WEN0 VSS 20f
CCLR0 CLR0 VSS 20f
CRSEL0 RSEL0 VSS 20f

.ends slice
