comparator delay at 2 mV overdrive (near and far side), late-decision overdrive, headroom and SN droop
.include spice/block.spice

.param lsb=3.90625m
.param v0=1.2 v20={1.2+20*lsb} v235={1.2+235*lsb} v255={1.2+255*lsb}
.param v64={1.2+64*lsb} v128={1.2+128*lsb} v192={1.2+192*lsb}

* pass flags and trip levels, set from the control block
.param find=1 trial=0 hold=0 far=0
.param trip20={v20} trip235={v235} trip192={v192}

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
VRSTS VRSTS 0 1.7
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

* autozero, closed from t = 0 so that SN is driven at the operating point
* delay passes: code 20 (far side: tap 192) until 8 us, code 235 from 119 to 123 us, tap 192
* from 230 to 234 us
* droop pass: tap 0 until 8 us, tap 255 from 571 to 579 us
VAZA AZA 0 PWL(0 {(1-hold)*vdd} 8u {(1-hold)*vdd} 8.005u 0
+ 119u 0 119.005u {(1-hold)*vdd} 123u {(1-hold)*vdd} 123.005u 0
+ 230u 0 230.005u {(1-hold)*vdd} 234u {(1-hold)*vdd} 234.005u 0)
VAZH AZS AZA PWL(0 {hold*vdd} 8u {hold*vdd} 8.005u 0
+ 571u 0 571.005u {hold*vdd} 579u {hold*vdd} 579.005u 0)
RAZ AZS AZ 1k
VAZB AZBX 0 {vdd}
VAZBA AZBY AZBX PWL(0 {-(1-hold)*vdd} 8u {-(1-hold)*vdd} 8.005u 0
+ 119u 0 119.005u {-(1-hold)*vdd} 123u {-(1-hold)*vdd} 123.005u 0
+ 230u 0 230.005u {-(1-hold)*vdd} 234u {-(1-hold)*vdd} 234.005u 0)
VAZBH AZBS AZBY PWL(0 {-hold*vdd} 8u {-hold*vdd} 8.005u 0
+ 571u 0 571.005u {-hold*vdd} 579u {-hold*vdd} 579.005u 0)
RAZB AZBS AZB 1k

* RAMP is the sum of four sources, one per pass
* find: two slow sweeps per code, 0.2 and 0.8 mV/us, at codes 20 and 235 and at tap 192
VRF RAMPS RMID PWL(
+ 0u {find*v20} 8.5u {find*v20} 8.52u {find*(v20-8m)} 10u {find*(v20-8m)}
+ 90u {find*(v20+8m)} 90.02u {find*(v20-8m)} 92u {find*(v20-8m)}
+ 112u {find*(v20+8m)} 112.02u {find*(v20-8m)} 114.98u {find*(v20-8m)}
+ 115u {find*v235} 123.5u {find*v235} 123.52u {find*(v235-8m)} 125u {find*(v235-8m)}
+ 205u {find*(v235+8m)} 205.02u {find*(v235-8m)} 207u {find*(v235-8m)}
+ 227u {find*(v235+8m)} 227.02u {find*(v235-8m)} 229.98u {find*(v235-8m)}
+ 230u {find*v192} 234.5u {find*v192} 234.52u {find*(v192-8m)} 236u {find*(v192-8m)}
+ 316u {find*(v192+8m)} 316.02u {find*(v192-8m)} 318u {find*(v192-8m)}
+ 338u {find*(v192+8m)} 338.02u {find*(v192-8m)})
* trial: 2 LSB below the trip for 2 us, then a step to the overdrive
VRT RMID RLOW PWL(
+ 0u {trial*v20} 8.5u {trial*v20} 8.52u {trial*(trip20-2*lsb)}
+ 10.5u {trial*(trip20-2*lsb)} 10.52u {trial*(trip20+2.0m)} 12.5u {trial*(trip20+2.0m)} 12.52u {trial*(trip20-2*lsb)}
+ 14.5u {trial*(trip20-2*lsb)} 14.52u {trial*(trip20+1.6m)} 16.5u {trial*(trip20+1.6m)} 16.52u {trial*(trip20-2*lsb)}
+ 18.5u {trial*(trip20-2*lsb)} 18.52u {trial*(trip20+1.3m)} 20.5u {trial*(trip20+1.3m)} 20.52u {trial*(trip20-2*lsb)}
+ 22.5u {trial*(trip20-2*lsb)} 22.52u {trial*(trip20+1.1m)} 24.5u {trial*(trip20+1.1m)} 24.52u {trial*(trip20-2*lsb)}
+ 26.5u {trial*(trip20-2*lsb)} 26.52u {trial*(trip20+0.9m)} 28.5u {trial*(trip20+0.9m)} 28.52u {trial*(trip20-2*lsb)}
+ 30.5u {trial*(trip20-2*lsb)} 30.52u {trial*(trip20+0.7m)} 32.5u {trial*(trip20+0.7m)} 32.52u {trial*(trip20-2*lsb)}
+ 34.5u {trial*(trip20-2*lsb)} 34.52u {trial*(trip20+0.5m)} 36.5u {trial*(trip20+0.5m)} 36.52u {trial*(trip20-2*lsb)}
+ 114.98u {trial*(trip20-2*lsb)}
+ 115u {trial*v235} 123.5u {trial*v235} 123.52u {trial*(trip235-2*lsb)}
+ 125.5u {trial*(trip235-2*lsb)} 125.52u {trial*(trip235+2.0m)} 127.5u {trial*(trip235+2.0m)} 127.52u {trial*(trip235-2*lsb)}
+ 129.5u {trial*(trip235-2*lsb)} 129.52u {trial*(trip235+1.6m)} 131.5u {trial*(trip235+1.6m)} 131.52u {trial*(trip235-2*lsb)}
+ 133.5u {trial*(trip235-2*lsb)} 133.52u {trial*(trip235+1.3m)} 135.5u {trial*(trip235+1.3m)} 135.52u {trial*(trip235-2*lsb)}
+ 137.5u {trial*(trip235-2*lsb)} 137.52u {trial*(trip235+1.1m)} 139.5u {trial*(trip235+1.1m)} 139.52u {trial*(trip235-2*lsb)}
+ 141.5u {trial*(trip235-2*lsb)} 141.52u {trial*(trip235+0.9m)} 143.5u {trial*(trip235+0.9m)} 143.52u {trial*(trip235-2*lsb)}
+ 145.5u {trial*(trip235-2*lsb)} 145.52u {trial*(trip235+0.7m)} 147.5u {trial*(trip235+0.7m)} 147.52u {trial*(trip235-2*lsb)}
+ 149.5u {trial*(trip235-2*lsb)} 149.52u {trial*(trip235+0.5m)} 151.5u {trial*(trip235+0.5m)} 151.52u {trial*(trip235-2*lsb)}
+ 229.98u {trial*(trip235-2*lsb)})
* hold: tap 0, then tap 255, each held for 560 us after autozero
VRH RLOW RFAR PWL(0 {hold*v0} 569u {hold*v0} 569.02u {hold*v255})
* far side: autozero at tap 192, then tap 128 and tap 64 for 2 us each as in planes 7 and 6,
* then the large first step of plane 6 from tap 64 to 2 mV above the trip at tap 192. While
* RAMP sits 0.5 V below SN, the comparator's cascode gate follows it and pulls SN down.
VRFAR RFAR 0 PWL(0 {far*v192} 8.5u {far*v192} 8.52u {far*v128} 10.5u {far*v128}
+ 10.52u {far*v64} 12.5u {far*v64} 12.52u {far*(trip192+2.0m)})
RRAMP RAMPS RAMP 2k
CLINE RAMP 0 4p

* thermal voltage at the corner temperature, for the headroom figure
BUT UT 0 V=8.617333e-5*(temper+273.15)
RUT UT 0 1meg

* junction gmin of 1e-12 S drains a floating SN by 3 pA, far above its real leakage
.options gmin=1e-15

* The bias diode is fed by an ideal current source, so Newton can throw IBIAS far off
* before the diode conducts. Start it near its level.
.nodeset v(ibias)=0.85 v(vbn)=0.85

* latches cleared and enabled, so that no latch node is left without a DC path
XBLK PD0 PD1 PD2 PD3 VRST LO LO LO LO HI HI HI HI LO LO LO LO AZ AZB
+ HI HI HI HI HI HI HI HI HI HI HI HI HI COL RAMP LO VBN VBC VREFL VDDA VSS block

.control
save v(ramp) v(xblk.wr) v(vdda) v(ut) v(xblk.xcmp.tail) v(xblk.xcmp.na) v(xblk.xcmp.nb)
+ v(xblk.xcmp.nx) v(xblk.xcmp.out) v(xblk.sn)

* trip level from two sweep rates
* The lag behind a ramp of slope s grows as 1/sqrt(s), so the sweeps at s and 4s
* extrapolate to the static trip as 2 v(s) - v(4s).
tran 5n 341u
let vhalf = v(vdda)[0]/2
meas tran s20a when v(xblk.wr)=$&vhalf fall=1 from=10u to=90u
meas tran s20b when v(xblk.wr)=$&vhalf fall=1 from=92u to=112u
meas tran s235a when v(xblk.wr)=$&vhalf fall=1 from=125u to=205u
meas tran s235b when v(xblk.wr)=$&vhalf fall=1 from=207u to=227u
meas tran f20a find v(ramp) at=$&s20a
meas tran f20b find v(ramp) at=$&s20b
meas tran f235a find v(ramp) at=$&s235a
meas tran f235b find v(ramp) at=$&s235b
let t20 = 2*f20a - f20b
let t235 = 2*f235a - f235b
let trip20_mv = (t20 - 1.278125)*1000
let trip235_mv = (t235 - 2.11796875)*1000
print trip20_mv trip235_mv
meas tran s192a when v(xblk.wr)=$&vhalf fall=1 from=236u to=316u
meas tran s192b when v(xblk.wr)=$&vhalf fall=1 from=318u to=338u
meas tran f192a find v(ramp) at=$&s192a
meas tran f192b find v(ramp) at=$&s192b
let t192 = 2*f192a - f192b
let trip192_mv = (t192 - 1.95)*1000
print trip192_mv
set t20s = "$&t20"
set t235s = "$&t235"
set t192s = "$&t192"
alterparam find = 0
alterparam trial = 1
alterparam trip20 = $t20s
alterparam trip235 = $t235s
alterparam trip192 = $t192s
reset

* trials from the conversion state
tran 5n 154u
let vhalf = v(vdda)[0]/2
meas tran w20 when v(xblk.wr)=$&vhalf fall=1 from=10.5u to=12.5u
meas tran w235 when v(xblk.wr)=$&vhalf fall=1 from=125.5u to=127.5u
let td_us = max(w20 - 10.5u, w235 - 125.5u)*1e6
print td_us

* late decisions, list from 2.0 mV down, flip needed by 1.875 us
let ods = vector(7)
let ods[0] = 2.0
let ods[1] = 1.6
let ods[2] = 1.3
let ods[3] = 1.1
let ods[4] = 0.9
let ods[5] = 0.7
let ods[6] = 0.5
let late = vector(2)
let late[0] = 99
let late[1] = 99
let k = 0
let run = 1
while k < 7
  let ta = 10.5u + 4u*k
  let tb = ta + 1.875u
  meas tran wmin min v(xblk.wr) from=$&ta to=$&tb
  if run > 0
    if wmin < vhalf
      let late[0] = ods[k]
    else
      let run = 0
    end
  end
  let k = k + 1
end
let k = 0
let run = 1
while k < 7
  let ta = 125.5u + 4u*k
  let tb = ta + 1.875u
  meas tran wmin min v(xblk.wr) from=$&ta to=$&tb
  if run > 0
    if wmin < vhalf
      let late[1] = ods[k]
    else
      let run = 0
    end
  end
  let k = k + 1
end
let v_late_mv = max(late[0], late[1])
print v_late_mv

* headroom at code 235 when WR falls, VDSsat taken as 4 kT/q (weak inversion)
meas tran ptail find v(xblk.xcmp.tail) at=$&w235
meas tran pna find v(xblk.xcmp.na) at=$&w235
meas tran pnb find v(xblk.xcmp.nb) at=$&w235
meas tran pnx find v(xblk.xcmp.nx) at=$&w235
meas tran pout find v(xblk.xcmp.out) at=$&w235
meas tran put find v(ut) at=$&w235
let vdda = v(vdda)[0]
let sat = 4*put
let mg = vector(6)
let mg[0] = pna - ptail
let mg[1] = pnx - ptail
let mg[2] = pout - pnx
let mg[3] = vdda - pna
let mg[4] = vdda - pnb
let mg[5] = pnb - pout
let vds_margin_v = vecmin(mg) - sat
print mg
print vds_margin_v

* the same at the end of autozero, where OUT sits at SN
meas tran aztail find v(xblk.xcmp.tail) at=122.9u
meas tran azna find v(xblk.xcmp.na) at=122.9u
meas tran aznb find v(xblk.xcmp.nb) at=122.9u
meas tran aznx find v(xblk.xcmp.nx) at=122.9u
meas tran azout find v(xblk.xcmp.out) at=122.9u
let mg[0] = azna - aztail
let mg[1] = aznx - aztail
let mg[2] = azout - aznx
let mg[3] = vdda - azna
let mg[4] = vdda - aznb
let mg[5] = aznb - azout
let vds_margin_az_v = vecmin(mg) - sat
print mg
print vds_margin_az_v
alterparam trial = 0
alterparam far = 1
reset

* far side: delay from the step off tap 64, and how far SN was pulled down before it
* WR must still be high just before the step and fall after it; a run without that edge fails.
tran 5n 16u
let vhalf = v(vdda)[0]/2
meas tran snaz find v(xblk.sn) at=8.45u
meas tran snlow find v(xblk.sn) at=12.49u
meas tran wrlow find v(xblk.wr) at=12.49u
meas tran wfar when v(xblk.wr)=$&vhalf fall=1 from=12.5u to=16u
let far_sn_mv = (snlow - snaz)*1000
let far_td_us = (wfar - 12.5u)*1e6
if wrlow lt vhalf
  echo "delay: WR fell before the far-side step, so the step gave no decision"
  let far_td_us = 1000
end
print far_sn_mv
print far_td_us
alterparam far = 0
alterparam hold = 1
reset

* droop of the held SN over 560 us, RAMP still at the autozero tap
tran 20n 1141u
meas tran sn0a find v(xblk.sn) at=9u
meas tran sn0b find v(xblk.sn) at=569u
meas tran sn255a find v(xblk.sn) at=580u
meas tran sn255b find v(xblk.sn) at=1140u
let droop0_mv = (sn0b - sn0a)*1000
let droop255_mv = (sn255b - sn255a)*1000
let droop_mv = max(abs(droop0_mv), abs(droop255_mv))
print droop0_mv droop255_mv
print droop_mv
.endc
.end
