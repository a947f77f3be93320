KHABIT conv: four-row slice in TEST, one whole conversion, rows forced to 20, 85, 170 and 235

.include spice/block.spice
.include spice/slice.spice
.include benches/photodiode.spice

* supplies and references, each block's VDDA through its own ammeter
* The run starts from a solved operating point with the sequencer held in reset.
VDDA vdda_s 0 DC {vdd}
RDDA vdda_s vdda 0.5
CDDA vdda 0 1n
VDDL vddl_s 0 DC {vddl}
RDDL vddl_s vddl 0.5
CDDL vddl 0 1n
VAM0 vdda vdda0 0
VAM1 vdda vdda1 0
VAM2 vdda vdda2 0
VAM3 vdda vdda3 0
VREFH vrefh_s 0 DC 2.2
RREFH vrefh_s vrefh 20
VREFL vrefl_s 0 DC 1.2
RREFL vrefl_s vrefl 20
VRST vrst_s 0 DC 1.7
RRST vrst_s vrst 100
IBIAS vdda ibias DC 1u
RIBIAS vdda ibias 1G
CIBIAS ibias 0 1p

* sequencer: synthesised gates, 8 MHz clock, reset released at 2 us
.include build/rtl/conv_seq.xspice
VCLK clkctl 0 0.5
aclk clkctl clk clock
.model clock d_osc cntl_array=[0 1] freq_array=[8e6 8e6] duty_cycle=0.5 init_phase=180
VRSTN rstn_a 0 PWL(0 0 2u 0 2.01u {vddl})
arstn [rstn_a] [rst_n] logic_in
XSEQ clk rst_n colbit_d dac0 dac1 dac2 dac3 dac4 dac5 dac6 dac7 bitx sel0 sel1 sel2 sel3
+ rstb0 rstb1 rstb2 rstb3 wen0 wen1 wen2 wen3 clr0 clr1 clr2 clr3 rsel0 rsel1 rsel2 rsel3
+ pre_n az0 az1 az2 az3 rdb0 rdb1 rdb2 rdb3 dout dvalid busy conv_seq

acolbit [colbit] [colbit_d] logic_in
.model logic_in adc_bridge in_low=0.4 in_high=0.8

aout [dac7 dac6 dac5 dac4 dac3 dac2 dac1 dac0 bitx sel3 sel2 sel1 sel0 rstb3 rstb2 rstb1 rstb0
+ wen3 wen2 wen1 wen0 clr3 clr2 clr1 clr0 rsel3 rsel2 rsel1 rsel0 pre_n az3 az2 az1 az0
+ rdb3 rdb2 rdb1 rdb0]
+ [d7l d6l d5l d4l d3l d2l d1l d0l bitxl sel3l sel2l sel1l sel0l rstb3l rstb2l rstb1l rstb0l
+ wen3l wen2l wen1l wen0l clr3l clr2l clr1l clr0l rsel3l rsel2l rsel1l rsel0l prenl az3l az2l az1l az0l
+ rdb3l rdb2l rdb1l rdb0l] logic_out
* control lines switch with the edges of kit cells
.model logic_out dac_bridge out_low=0 out_high={vddl} t_rise=0.5n t_fall=0.5n

* step guards and breakpoint trains
.include benches/conv_guards.spice

XSLICE d0l d1l d2l d3l d4l d5l d6l d7l bitxl sel0l sel1l sel2l sel3l rstb0l rstb1l rstb2l rstb3l
+ wen0l wen1l wen2l wen3l clr0l clr1l clr2l clr3l rsel0l rsel1l rsel2l rsel3l prenl az0l az1l az2l az3l
+ rdb0l rdb1l rdb2l rdb3l colbit
+ pd00 pd01 pd02 pd03 pd10 pd11 pd12 pd13 pd20 pd21 pd22 pd23 pd30 pd31 pd32 pd33
+ vrst vrefh vrefl ibias vdda0 vdda1 vdda2 vdda3 vdda vddl 0 slice

* photodiodes, dark in TEST
XPD00 pd00 0 photodiode
XPD01 pd01 0 photodiode
XPD02 pd02 0 photodiode
XPD03 pd03 0 photodiode
XPD10 pd10 0 photodiode
XPD11 pd11 0 photodiode
XPD12 pd12 0 photodiode
XPD13 pd13 0 photodiode
XPD20 pd20 0 photodiode
XPD21 pd21 0 photodiode
XPD22 pd22 0 photodiode
XPD23 pd23 0 photodiode
XPD30 pd30 0 photodiode
XPD31 pd31 0 photodiode
XPD32 pd32 0 photodiode
XPD33 pd33 0 photodiode

* solver
* A relative tolerance of 1e-3 keeps SN within 0.3 mV of a run at 1e-4 (a tenth of an LSB)
* at a fraction of the cost. XSPICE would lower trtol to 1 for the whole circuit, and the
* first line of the control block puts back ngspice's own 7.
.options klu reltol=1e-3

.control
pre_set xtrtol=7
save vam0#branch vam1#branch vam2#branch vam3#branch vdda
tran 100n 580u 0 200n
eprvcd dout dvalid busy > conv.vcd

* mean power of each block over the whole conversion
meas tran vsupply avg v(vdda) from=4u to=580u
meas tran iblock0 avg vam0#branch from=4u to=580u
meas tran iblock1 avg vam1#branch from=4u to=580u
meas tran iblock2 avg vam2#branch from=4u to=580u
meas tran iblock3 avg vam3#branch from=4u to=580u
let p0 = 1e6 * vsupply * iblock0
let p1 = 1e6 * vsupply * iblock1
let p2 = 1e6 * vsupply * iblock2
let p3 = 1e6 * vsupply * iblock3
echo "p_block0_uw = $&p0"
echo "p_block1_uw = $&p1"
echo "p_block2_uw = $&p2"
echo "p_block3_uw = $&p3"
.endc
.end
