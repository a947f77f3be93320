model offset sample: autozero at tap 128 and its trip, one mismatch sample
.param lsb=3.90625m
.param v128={1.2+128*lsb}

* supplies, bias and references
VDD VDDA 0 {vdd}
VGND VSS 0 0
IBIAS VDDA IBIAS 1u
* bias line to the pad, 1 pF, keeps the solver off a few-fF IBIAS node at the autozero edges
CIBIAS IBIAS 0 1p
XBIAS IBIAS VBN VBC VDDA VSS bias
VREFLS VREFLS 0 1.2
RREFL VREFLS VREFL 1k
VRSTS VRSTS 0 {v128}
RRST VRSTS VRST 1k

* idle levels for select, reset and the latches
VLOS LOS 0 0
RLO LOS LO 1k
VHIS HIS 0 {vdd}
RHI HIS HI 1k
VPRE PRE 0 {vdd}
RCOL PRE COL 100k

* photodiode junctions
CPD0 PD0 0 30f
CPD1 PD1 0 30f
CPD2 PD2 0 30f
CPD3 PD3 0 30f

* autozero closed from the start, open at 6 us
* A 50 ns edge, because with 5 ns some samples end in 'timestep too small' on IBIAS just after
* the opening (seed 202 at ff_hot). It moves the trip by up to 0.6 mV against the 5 ns edge of
* the trip deck, so only the spread of these samples is used.
VAZ AZS 0 PWL(0 {vdd} 6u {vdd} 6.05u 0)
RAZ AZS AZ 1k
VAZB AZBS 0 PWL(0 0 6u 0 6.05u {vdd})
RAZB AZBS AZB 1k

* sweeps at 0.5 and 2 mV/us from 4 mV below to 10 mV above tap 128, as in the trip deck
* RAMP returns over 1 us, because a 20 ns return stalls the solver in some samples.
VRAMP RAMPS 0 PWL(0 {v128} 6.5u {v128} 7u {v128-4m} 8u {v128-4m} 36u {v128+10m}
+ 37u {v128-4m} 38u {v128-4m} 45u {v128+10m} 46u {v128-4m})
RRAMP RAMPS RAMP 2k
CLINE RAMP 0 4p

* At the project's reltol of 1e-4 the charge that the opening switch leaves on SN depends on the
* time steps taken, as in the offset bench, and one sample at sf_cold ended in 'timestep too
* small' on IBIAS as RAMP returned at 37 us. At 1e-6 it runs through.
.options reltol=1e-6
* A 50 ns maximum step (the tran line) moves the spread of the eight samples by at most 0.0021 mV
* against 10 ns at each corner. The trip deck keeps 10 ns: at 50 ns its pedestals moved by up
* to 0.45 mV and two corners stopped.

.nodeset v(ibias)=0.85 v(vbn)=0.85

* latches cleared and enabled, so that no latch node is left without a DC path
XBLK PD0 PD1 PD2 PD3 VRST LO LO LO LO HI HI HI HI LO LO LO LO AZ AZB
+ HI HI HI HI HI HI HI HI HI HI HI HI HI COL RAMP LO VBN VBC VREFL VDDA VSS block

.control
save v(ramp) v(xblk.wr) v(vdda)
tran 50n 46u
let vhalf = v(vdda)[0]/2
meas tran sa when v(xblk.wr)=$&vhalf fall=1 from=8u to=36u
meas tran sb when v(xblk.wr)=$&vhalf fall=1 from=38u to=45u
meas tran ra find v(ramp) at=$&sa
meas tran rb find v(ramp) at=$&sb
let vos_mv = (2*ra - rb - 1.7)*1000
print vos_mv
.endc
.end
