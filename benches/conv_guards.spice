* conv: a guard on every control line, and breakpoint trains around its fast events

.include benches/edge_guard.spice

XGdac7 dac7 edge_guard
XGdac6 dac6 edge_guard
XGdac5 dac5 edge_guard
XGdac4 dac4 edge_guard
XGdac3 dac3 edge_guard
XGdac2 dac2 edge_guard
XGdac1 dac1 edge_guard
XGdac0 dac0 edge_guard
XGbitx bitx edge_guard
XGsel3 sel3 edge_guard
XGsel2 sel2 edge_guard
XGsel1 sel1 edge_guard
XGsel0 sel0 edge_guard
XGrstb3 rstb3 edge_guard
XGrstb2 rstb2 edge_guard
XGrstb1 rstb1 edge_guard
XGrstb0 rstb0 edge_guard
XGwen3 wen3 edge_guard
XGwen2 wen2 edge_guard
XGwen1 wen1 edge_guard
XGwen0 wen0 edge_guard
XGclr3 clr3 edge_guard
XGclr2 clr2 edge_guard
XGclr1 clr1 edge_guard
XGclr0 clr0 edge_guard
XGrsel3 rsel3 edge_guard
XGrsel2 rsel2 edge_guard
XGrsel1 rsel1 edge_guard
XGrsel0 rsel0 edge_guard
XGpre_n pre_n edge_guard
XGaz3 az3 edge_guard
XGaz2 az2 edge_guard
XGaz1 az1 edge_guard
XGaz0 az0 edge_guard
XGrdb3 rdb3 edge_guard
XGrdb2 rdb2 edge_guard
XGrdb1 rdb1 edge_guard
XGrdb0 rdb0 edge_guard

* step trains
* Some nodes ramp at a constant current, which the truncation error does not see: the
* starved autozero gate drivers, a comparator's output and its starved first inverter, and
* RAMP while the buffer slews after a large DAC move. The step then grows to tens of ns and
* lands across the fast flip at the end of the ramp (the shunt gate, the comparator's output
* chain, the column sense), where Newton fails as above. For a while after each such event
* a gated ring oscillator marks a breakpoint every 20 ns. Each mark costs about four points,
* because ngspice restarts at a tenth of the gap after a breakpoint.
.model span_600n d_buffer rise_delay=600n fall_delay=600n
.model span_300n d_buffer rise_delay=300n fall_delay=300n
.model span_250n d_buffer rise_delay=250n fall_delay=250n
.model span_400n d_buffer rise_delay=400n fall_delay=400n
.model span_150n d_buffer rise_delay=150n fall_delay=150n
.model span_100n d_buffer rise_delay=100n fall_delay=100n
.model window_and d_and rise_delay=1p fall_delay=1p
.model window_xor d_xor rise_delay=1p fall_delay=1p
.model window_or d_or rise_delay=1p fall_delay=1p

* autozero openings, with the next row's DAC move 0.5 us later
adaz0 az0 laz0 span_600n
axaz0 [~az0 laz0] waz0 window_and
adaz1 az1 laz1 span_600n
axaz1 [~az1 laz1] waz1 window_and
adaz2 az2 laz2 span_600n
axaz2 [~az2 laz2] waz2 window_and
adaz3 az3 laz3 span_600n
axaz3 [~az3 laz3] waz3 window_and

* each comparator's first inverter in transit, between 0.1 V and just below its high level
* Its weak pull-up lifts N1 from 0 to VDDA within a few ns at a flip back, so these windows get
* their own train with a mark every 5 ns.
an1high [xslice.xb0.xcmp.n1 xslice.xb1.xcmp.n1 xslice.xb2.xcmp.n1 xslice.xb3.xcmp.n1]
+ [n1hi0 n1hi1 n1hi2 n1hi3] n1_high
.model n1_high adc_bridge in_low={vdd-0.12} in_high={vdd-0.12}
an1low [xslice.xb0.xcmp.n1 xslice.xb1.xcmp.n1 xslice.xb2.xcmp.n1 xslice.xb3.xcmp.n1]
+ [n1lo0 n1lo1 n1lo2 n1lo3] n1_low
.model n1_low adc_bridge in_low=0.1 in_high=0.1
awn10 [~n1hi0 n1lo0] wn10 window_and
awn11 [~n1hi1 n1lo1] wn11 window_and
awn12 [~n1hi2 n1lo2] wn12 window_and
awn13 [~n1hi3 n1lo3] wn13 window_and

* each comparator's output rising or falling through 1.8 V, between its levels at every code
aoutsense [xslice.xb0.xcmp.out xslice.xb1.xcmp.out xslice.xb2.xcmp.out xslice.xb3.xcmp.out]
+ [outh0 outh1 outh2 outh3] out_sense
.model out_sense adc_bridge in_low=1.8 in_high=1.8
adout0 outh0 lout0 span_250n
axout0 [outh0 lout0] wout0 window_xor
adout1 outh1 lout1 span_250n
axout1 [outh1 lout1] wout1 window_xor
adout2 outh2 lout2 span_250n
axout2 [outh2 lout2] wout2 window_xor
adout3 outh3 lout3 span_250n
axout3 [outh3 lout3] wout3 window_xor

* each comparator's output leaving its low level, through 1.2 V
* The output swings from there to its high level within one step of a few tens of ns, before
* its first inverter moves.
aoutlow [xslice.xb0.xcmp.out xslice.xb1.xcmp.out xslice.xb2.xcmp.out xslice.xb3.xcmp.out]
+ [outl0 outl1 outl2 outl3] out_low_sense
.model out_low_sense adc_bridge in_low=1.2 in_high=1.2
adoutl0 outl0 loutl0 span_250n
axoutl0 [outl0 loutl0] woutl0 window_xor
adoutl1 outl1 loutl1 span_250n
axoutl1 [outl1 loutl1] woutl1 window_xor
adoutl2 outl2 loutl2 span_250n
axoutl2 [outl2 loutl2] woutl2 window_xor
adoutl3 outl3 loutl3 span_250n
axoutl3 [outl3 loutl3] woutl3 window_xor

* RAMP crossing each block's SN, ahead of the comparator's flip
across [%vd(xslice.ramp xslice.xb0.sn) %vd(xslice.ramp xslice.xb1.sn) %vd(xslice.ramp xslice.xb2.sn)
+ %vd(xslice.ramp xslice.xb3.sn)] [rx0 rx1 rx2 rx3] cross_sense
.model cross_sense adc_bridge in_low=0 in_high=0
adrx0 rx0 lrx0 span_400n
axrx0 [rx0 lrx0] wrx0 window_xor
adrx1 rx1 lrx1 span_400n
axrx1 [rx1 lrx1] wrx1 window_xor
adrx2 rx2 lrx2 span_400n
axrx2 [rx2 lrx2] wrx2 window_xor
adrx3 rx3 lrx3 span_400n
axrx3 [rx3 lrx3] wrx3 window_xor

* RAMP more than 40 mV from the DAC output, while the buffer slews
aslewd [%vd(xslice.ramp xslice.dacout)] [slew_down] slew_sense
aslewu [%vd(xslice.dacout xslice.ramp)] [slew_up] slew_sense
.model slew_sense adc_bridge in_low=40m in_high=40m
adsd slew_down lsd span_300n
axsd [slew_down lsd] wsd window_xor
adsu slew_up lsu span_300n
axsu [slew_up lsu] wsu window_xor

* row reads and the latch clear
adrdb0 rdb0 lrdb0 span_150n
axrdb0 [rdb0 lrdb0] wrdb0 window_xor
adrdb1 rdb1 lrdb1 span_150n
axrdb1 [rdb1 lrdb1] wrdb1 window_xor
adrdb2 rdb2 lrdb2 span_150n
axrdb2 [rdb2 lrdb2] wrdb2 window_xor
adrdb3 rdb3 lrdb3 span_150n
axrdb3 [rdb3 lrdb3] wrdb3 window_xor
adclr clr0 lclr span_100n
axclr [clr0 lclr] wclr window_xor

awindow [waz0 waz1 waz2 waz3 wout0 wout1 wout2 wout3 woutl0 woutl1 woutl2 woutl3
+ wrx0 wrx1 wrx2 wrx3 wsd wsu wrdb0 wrdb1 wrdb2 wrdb3 wclr] window window_or

* ring oscillator, running from the end of reset
atrain_osc [rst_n train_back] train_clock train_nand
.model train_nand d_nand rise_delay=20n fall_delay=20n
atrain_back train_clock train_back train_loop
.model train_loop d_buffer rise_delay=1p fall_delay=1p
atrain_gate [window train_clock] train window_and
atrain_mark [train] [train_mark] train_bridge
.model train_bridge dac_bridge out_low=0 out_high=1 t_rise=1p t_fall=1p
RTRAIN train_mark 0 1meg

* the finer train for the first inverters, and while RAMP slews down
* A comparator whose SN the falling RAMP crosses flips back within a few ns, and at ss_cold its
* Wilson node NA ran away there in 20 ns marks.
awfine [wn10 wn11 wn12 wn13 wsd] wfine window_or
afine_osc [rst_n fine_back] fine_clock fine_nand
.model fine_nand d_nand rise_delay=5n fall_delay=5n
afine_back fine_clock fine_back train_loop
afine_gate [wfine fine_clock] fine window_and
afine_mark [fine] [fine_mark] train_bridge
RFINE fine_mark 0 1meg
