comparator offset after one autozero at tap 128, and raw offset
.include spice/block.spice

* The pedestal at taps 0, 128 and 255 is the pedestal bench's. This bench runs once for each
* mismatch sample, so it holds one autozero and one trip: the autozero starts closed at the
* operating point, the switch opens at 1 us, two sweeps read the trip, and then pixel 0
* drives SN for the raw trip.

.param lsb=3.90625m
.param v128={1.2+128*lsb}

* supplies, bias and references
VDD VDDA 0 {vdd}
VGND VSS 0 0
IBIAS VDDA IBIAS 1u
* bias line to the pad, 1 pF
* Without it IBIAS is a node of a few fF behind 35 kOhm, which stalls the solver at the
* autozero edges.
CIBIAS IBIAS 0 1p
XBIAS IBIAS VBN VBC VDDA VSS bias
VREFLS VREFLS 0 1.2
RREFL VREFLS VREFL 1k
VRSTS VRSTS 0 {v128}
RRST VRSTS VRST 1k

* idle levels for reset and the latches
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

* pixel 0 is selected for the raw trip only, after the autozero sweeps
VSEL SELS 0 PWL(0 0 74u 0 74.02u {vdd})
RSEL SELS SEL0 1k
VSELB SELBS 0 PWL(0 {vdd} 74u {vdd} 74.02u 0)
RSELB SELBS SELB0 1k

* autozero at tap 128, closed from t = 0 so that SN is driven at the operating point,
* open from 1 us
VAZ AZS 0 PWL(0u {vdd} 1u {vdd} 1.005u 0)
RAZ AZS AZ 1k
VAZB AZBS 0 PWL(0u 0 1u 0 1.005u {vdd})
RAZB AZBS AZB 1k

* RAMP still for 0.5 us while the switch opens, then two sweeps at 0.4 and 1.6 mV/us,
* then the raw trip at 2 and 8 mV/us; the run ends at the top of the last sweep
VRAMP RAMPS 0 PWL(
+ 0u {v128} 1.5u {v128} 1.52u {v128-10m} 3u {v128-10m} 58u {v128+12m} 58.02u {v128-10m}
+ 60u {v128-10m} 73.75u {v128+12m} 73.77u {v128-40m} 76u {v128-40m} 116u {v128+40m}
+ 116.02u {v128-40m} 118u {v128-40m} 128u {v128+40m})
RRAMP RAMPS RAMP 2k
CLINE RAMP 0 4p

* junction gmin of 1e-12 S drains a floating SN by 3 pA, far above its real leakage
* At the project's reltol of 1e-4 the charge that the opening switch leaves on SN depends on
* the time steps taken: the same sample read -0.36 or -0.08 mV after different histories.
* At 1e-6 it reads within 0.01 mV of 1e-7 and of a 2 ns maximum step, for a quarter more time.
* A 50 ns maximum step (the tran line) reads within 0.006 mV of a 10 ns one in each of the 30
* samples at tt, in half the time.
.options gmin=1e-15 reltol=1e-6

* The bias diode is fed by an ideal current source, so Newton can throw IBIAS far off
* before the diode conducts. Start it near its level.
.nodeset v(ibias)=0.85 v(vbn)=0.85

* latches cleared and enabled, so that no latch node is left without a DC path
XBLK PD0 PD1 PD2 PD3 VRST SEL0 LO LO LO SELB0 HI HI HI LO LO LO LO AZ AZB
+ HI HI HI HI HI HI HI HI HI HI HI HI HI COL RAMP LO VBN VBC VREFL VDDA VSS block

.control
save v(ramp) v(xblk.wr) v(vdda)
tran 50n 128u
let vhalf = v(vdda)[0]/2

* trip from two sweep rates
* The lag behind a ramp of slope s grows as 1/sqrt(s), so sweeps at s and 4s
* extrapolate to the static trip as 2 v(s) - v(4s).
meas tran s128a when v(xblk.wr)=$&vhalf fall=1 from=3u to=58u
meas tran s128b when v(xblk.wr)=$&vhalf fall=1 from=60u to=73.75u
meas tran srawa when v(xblk.wr)=$&vhalf fall=1 from=76u to=116u
meas tran srawb when v(xblk.wr)=$&vhalf fall=1 from=118u to=128u
meas tran r128a find v(ramp) at=$&s128a
meas tran r128b find v(ramp) at=$&s128b
meas tran rrawa find v(ramp) at=$&srawa
meas tran rrawb find v(ramp) at=$&srawb

let vos_mv = (2*r128a - r128b - 1.7)*1000
let vos_raw_mv = (2*rrawa - rrawb - 1.7)*1000
print vos_mv
print vos_raw_mv
.endc
.end
