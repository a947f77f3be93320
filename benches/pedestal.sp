autozero pedestal at DAC taps 0, 128 and 255
.include spice/block.spice

* Three autozero segments of 85 us, each with two sweeps at two slopes, as the offset bench
* had them before it was cut to one autozero for its 30 mismatch samples. This bench runs
* without mismatch, once at each corner.

.param lsb=3.90625m
.param v0=1.2 v128={1.2+128*lsb} v255={1.2+255*lsb}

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

* pixel 0 stays unselected: SN is held by the autozero alone
VSEL SELS 0 0
RSEL SELS SEL0 1k
VSELB SELBS 0 {vdd}
RSELB SELBS SELB0 1k

* autozero until 8 us of each 85 us segment, taps 0, 128 and 255
* The first one starts closed, so that SN is driven at the operating point.
VAZ AZS 0 PWL(
+ 0u {vdd} 8u {vdd} 8.005u 0 89u 0 89.005u {vdd} 93u {vdd} 93.005u 0 174u 0
+ 174.005u {vdd} 178u {vdd} 178.005u 0)
RAZ AZS AZ 1k
VAZB AZBS 0 PWL(
+ 0u 0 8u 0 8.005u {vdd} 89u {vdd} 89.005u 0 93u 0 93.005u {vdd}
+ 174u {vdd} 174.005u 0 178u 0 178.005u {vdd})
RAZB AZBS AZB 1k

* two sweeps per tap at 0.4 and 1.6 mV/us; the run ends at the top of the last sweep
VRAMP RAMPS 0 PWL(
+ 0u {v0} 8.5u {v0} 8.52u {v0-10m} 10u {v0-10m} 65u {v0+12m} 65.02u {v0-10m} 67u {v0-10m}
+ 80.75u {v0+12m} 80.77u {v0-10m} 84.98u {v0-10m} 85u {v128} 93.5u {v128} 93.52u {v128-10m}
+ 95u {v128-10m} 150u {v128+12m} 150.02u {v128-10m} 152u {v128-10m} 165.75u {v128+12m}
+ 165.77u {v128-10m} 169.98u {v128-10m} 170u {v255} 178.5u {v255} 178.52u {v255-10m}
+ 180u {v255-10m} 235u {v255+12m} 235.02u {v255-10m} 237u {v255-10m} 250.75u {v255+12m})
RRAMP RAMPS RAMP 2k
CLINE RAMP 0 4p

* junction gmin of 1e-12 S drains a floating SN by 3 pA, far above its real leakage
* At the project's reltol of 1e-4 the charge that the opening switch leaves on SN depends on
* the time steps taken: the same sample read -0.36 or -0.08 mV after different histories.
* At 1e-6 it reads within 0.01 mV of 1e-7 and of a 2 ns maximum step, for a quarter more time.
.options gmin=1e-15 reltol=1e-6

* The bias diode is fed by an ideal current source, so Newton can throw IBIAS far off
* before the diode conducts. Start it near its level.
.nodeset v(ibias)=0.85 v(vbn)=0.85

* latches cleared and enabled, so that no latch node is left without a DC path
XBLK PD0 PD1 PD2 PD3 VRST SEL0 LO LO LO SELB0 HI HI HI LO LO LO LO AZ AZB
+ HI HI HI HI HI HI HI HI HI HI HI HI HI COL RAMP LO VBN VBC VREFL VDDA VSS block

.control
save v(ramp) v(xblk.wr) v(vdda)
tran 10n 250.75u
let vhalf = v(vdda)[0]/2

* trip from two sweep rates
* The lag behind a ramp of slope s grows as 1/sqrt(s), so sweeps at s and 4s
* extrapolate to the static trip as 2 v(s) - v(4s).
meas tran s0a when v(xblk.wr)=$&vhalf fall=1 from=10u to=65u
meas tran s0b when v(xblk.wr)=$&vhalf fall=1 from=67u to=80.75u
meas tran s128a when v(xblk.wr)=$&vhalf fall=1 from=95u to=150u
meas tran s128b when v(xblk.wr)=$&vhalf fall=1 from=152u to=165.75u
meas tran s255a when v(xblk.wr)=$&vhalf fall=1 from=180u to=235u
meas tran s255b when v(xblk.wr)=$&vhalf fall=1 from=237u to=250.75u
meas tran r0a find v(ramp) at=$&s0a
meas tran r0b find v(ramp) at=$&s0b
meas tran r128a find v(ramp) at=$&s128a
meas tran r128b find v(ramp) at=$&s128b
meas tran r255a find v(ramp) at=$&s255a
meas tran r255b find v(ramp) at=$&s255b

let ped0_mv = (2*r0a - r0b - 1.2)*1000
let ped128_mv = (2*r128a - r128b - 1.7)*1000
let ped255_mv = (2*r255a - r255b - 2.19609375)*1000
print ped0_mv ped128_mv ped255_mv
.endc
.end
