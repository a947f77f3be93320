model trip: autozero pedestal at three taps, delay against overdrive
.param lsb=3.90625m
.param v0=1.2 v128={1.2+128*lsb} v255={1.2+255*lsb}
.param pass=1 trip={1.2+128*lsb}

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

* autozero for 6 us at the start of each 47 us segment, the first one closed from t = 0
* The second pass uses only the first autozero, at tap 128.
VAZ AZS 0 PWL(
+ 0u {vdd} 6u {vdd} 6.005u 0 47u 0 47.005u {vdd} 53u {vdd}
+ 53.005u 0 94u 0 94.005u {vdd} 100u {vdd} 100.005u 0)
RAZ AZS AZ 1k
VAZB AZBS 0 PWL(
+ 0u 0 6u 0 6.005u {vdd} 47u {vdd} 47.005u 0 53u 0
+ 53.005u {vdd} 94u {vdd} 94.005u 0 100u 0 100.005u {vdd})
RAZB AZBS AZB 1k

* first pass: sweeps at 0.5 and 2 mV/us from 4 mV below to 10 mV above taps 0, 128 and 255
* The pedestal reaches +5 mV at tap 255 at ff_hot, and the sweeps lag by up to 2 mV.
* RAMP returns over 1 us, because a 20 ns return stalls the solver in some mismatch samples.
VRP RAMPS RMID PWL(
+ 0u {pass*(v0)} 6.5u {pass*(v0)} 7u {pass*(v0-4m)} 8u {pass*(v0-4m)} 36u {pass*(v0+10m)} 37u {pass*(v0-4m)}
+ 38u {pass*(v0-4m)} 45u {pass*(v0+10m)} 46.5u {pass*(v128)} 47u {pass*(v128)} 53.5u {pass*(v128)} 54u {pass*(v128-4m)}
+ 55u {pass*(v128-4m)} 83u {pass*(v128+10m)} 84u {pass*(v128-4m)} 85u {pass*(v128-4m)} 92u {pass*(v128+10m)} 93.5u {pass*(v255)}
+ 94u {pass*(v255)} 100.5u {pass*(v255)} 101u {pass*(v255-4m)} 102u {pass*(v255-4m)} 130u {pass*(v255+10m)} 131u {pass*(v255-4m)}
+ 132u {pass*(v255-4m)} 139u {pass*(v255+10m)})
* second pass: 2 LSB below the trip for 2 us, then a step to each overdrive for 3 us
VRT RMID 0 PWL(
+ 0u {(1-pass)*(v128)} 6.5u {(1-pass)*(v128)} 6.52u {(1-pass)*(trip-2*lsb)} 8u {(1-pass)*(trip-2*lsb)} 8.02u {(1-pass)*(trip+1.0m)} 11u {(1-pass)*(trip+1.0m)}
+ 11.02u {(1-pass)*(trip-2*lsb)} 13u {(1-pass)*(trip-2*lsb)} 13.02u {(1-pass)*(trip+1.5m)} 16u {(1-pass)*(trip+1.5m)} 16.02u {(1-pass)*(trip-2*lsb)} 18u {(1-pass)*(trip-2*lsb)}
+ 18.02u {(1-pass)*(trip+2.0m)} 21u {(1-pass)*(trip+2.0m)} 21.02u {(1-pass)*(trip-2*lsb)} 23u {(1-pass)*(trip-2*lsb)} 23.02u {(1-pass)*(trip+3.0m)} 26u {(1-pass)*(trip+3.0m)}
+ 26.02u {(1-pass)*(trip-2*lsb)} 28u {(1-pass)*(trip-2*lsb)} 28.02u {(1-pass)*(trip+5.0m)} 31u {(1-pass)*(trip+5.0m)} 31.02u {(1-pass)*(trip-2*lsb)} 33u {(1-pass)*(trip-2*lsb)}
+ 33.02u {(1-pass)*(trip+8.0m)} 36u {(1-pass)*(trip+8.0m)} 36.02u {(1-pass)*(trip-2*lsb)})
RRAMP RAMPS RAMP 2k
CLINE RAMP 0 4p

.nodeset v(ibias)=0.85 v(vbn)=0.85

* latches cleared and enabled, so that no latch node is left without a DC path
XBLK PD0 PD1 PD2 PD3 VRST LO LO LO LO HI HI HI HI LO LO LO LO AZ AZB
+ HI HI HI HI HI HI HI HI HI HI HI HI HI COL RAMP LO VBN VBC VREFL VDDA VSS block

.control
save v(ramp) v(xblk.wr) v(vdda)
tran 10n 139u
let vhalf = v(vdda)[0]/2

* static trip from two sweep rates, 2 v(s) - v(4s), because the lag grows as sqrt(s)
meas tran sa0 when v(xblk.wr)=$&vhalf fall=1 from=8u to=36u
meas tran sb0 when v(xblk.wr)=$&vhalf fall=1 from=38u to=45u
meas tran ra0 find v(ramp) at=$&sa0
meas tran rb0 find v(ramp) at=$&sb0
meas tran sa128 when v(xblk.wr)=$&vhalf fall=1 from=55u to=83u
meas tran sb128 when v(xblk.wr)=$&vhalf fall=1 from=85u to=92u
meas tran ra128 find v(ramp) at=$&sa128
meas tran rb128 find v(ramp) at=$&sb128
meas tran sa255 when v(xblk.wr)=$&vhalf fall=1 from=102u to=130u
meas tran sb255 when v(xblk.wr)=$&vhalf fall=1 from=132u to=139u
meas tran ra255 find v(ramp) at=$&sa255
meas tran rb255 find v(ramp) at=$&sb255
let ped0_mv = (2*ra0 - rb0 - 1.2)*1000
let ped128_mv = (2*ra128 - rb128 - 1.7)*1000
let ped255_mv = (2*ra255 - rb255 - 2.19609375)*1000
let trip128 = 2*ra128 - rb128
print ped0_mv ped128_mv ped255_mv
set trip_s = "$&trip128"
alterparam pass = 0
alterparam trip = $trip_s
reset

* second pass, overdrives 1, 1.5, 2, 3, 5 and 8 mV
tran 10n 38u
let vhalf = v(vdda)[0]/2
meas tran w0 when v(xblk.wr)=$&vhalf fall=1 from=8u to=11u
meas tran w1 when v(xblk.wr)=$&vhalf fall=1 from=13u to=16u
meas tran w2 when v(xblk.wr)=$&vhalf fall=1 from=18u to=21u
meas tran w3 when v(xblk.wr)=$&vhalf fall=1 from=23u to=26u
meas tran w4 when v(xblk.wr)=$&vhalf fall=1 from=28u to=31u
meas tran w5 when v(xblk.wr)=$&vhalf fall=1 from=33u to=36u
let td0_us = (w0 - 8.02u)*1e6
let td1_us = (w1 - 13.02u)*1e6
let td2_us = (w2 - 18.02u)*1e6
let td3_us = (w3 - 23.02u)*1e6
let td4_us = (w4 - 28.02u)*1e6
let td5_us = (w5 - 33.02u)*1e6
print td0_us td1_us td2_us td3_us td4_us td5_us
.endc
.end
