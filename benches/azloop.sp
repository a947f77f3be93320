autozero loop gain and phase margin of the comparator, codes 20 and 235

.param lsb=3.90625m
.param v20={1.2+20*lsb} v235={1.2+235*lsb}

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

* static levels, autozero closed, latches cleared
VLOS LOS 0 0
RLO LOS LO 1k
VHIS HIS 0 {vdd}
RHI HIS HI 1k
VAZS AZS 0 {vdd}
RAZ AZS AZ 1k
VAZBS AZBS 0 0
RAZB AZBS AZB 1k
VPRE PRE 0 {vdd}
RCOL PRE COL 100k

* photodiode junctions
CPD0 PD0 0 30f
CPD1 PD1 0 30f
CPD2 PD2 0 30f
CPD3 PD3 0 30f

* ramp lines, one per code
VR20 RS20 0 {v20}
RR20 RS20 RAMP20 2k
CL20 RAMP20 0 4p
VR235 RS235 0 {v235}
RR235 RS235 RAMP235 2k
CL235 RAMP235 0 4p

* one closed loop per code, broken at SN for AC only
* The loop is cut between the switch output AZS and the sense node SN. One AC run injects
* a voltage in series, a second one a current into SN, and the two give the return ratio
* without a replica load and without opening the loop at DC. Each run drives one source
* alone, because the loops share the bias and ramp nodes.
.subckt loop RAMP AZ AZB LO HI COL PD0 PD1 PD2 PD3 VRST VBN VBC VREFL VDDA VSS
XPIX PD0 PD1 PD2 PD3 SN LO LO LO LO HI HI HI HI LO LO LO LO VRST VDDA VSS pixel_input
XCMP RAMP SN AZS AZ AZB WR VBN VBC VREFL VDDA VSS comparator
XL0 LO WR HI HI HI HI COL VDDA VSS bit_latch
XL1 LO WR HI HI HI HI COL VDDA VSS bit_latch
XL2 LO WR HI HI HI HI COL VDDA VSS bit_latch
XL3 LO WR HI HI HI HI COL VDDA VSS bit_latch
CWR WR VSS 5f
VBRK SN AZS 0 ac 0
IINJ 0 SN 0 ac 0
.ends loop

X20 RAMP20 AZ AZB LO HI COL PD0 PD1 PD2 PD3 VRST VBN VBC VREFL VDDA VSS loop
X235 RAMP235 AZ AZB LO HI COL PD0 PD1 PD2 PD3 VRST VBN VBC VREFL VDDA VSS loop

* starting point near the balance, since each loop has 70 dB of DC gain
.nodeset v(ibias)=0.85 v(vbn)=0.85
.nodeset v(x20.sn)={v20} v(x235.sn)={v235}

.options gmin=1e-15

.control
save v(x20.sn) v(x20.azs) v.x20.vbrk#branch v(x235.sn) v(x235.azs) v.x235.vbrk#branch
op

* voltage, then current injection at each code
alter v.x20.vbrk acmag = 1
ac dec 20 1 10g
alter v.x20.vbrk acmag = 0
alter i.x20.iinj acmag = 1
ac dec 20 1 10g
alter i.x20.iinj acmag = 0
alter v.x235.vbrk acmag = 1
ac dec 20 1 10g
alter v.x235.vbrk acmag = 0
alter i.x235.iinj acmag = 1
ac dec 20 1 10g

* side A (switch) gives v_a = g v_b - za i, side B (SN) gives v_b = zb i
* T = -g zb/(za + zb), positive at DC for negative feedback
let ia = -ac1.v.x20.vbrk#branch
let ib = -ac2.v.x20.vbrk#branch
let va = ac1.v(x20.azs)
let vb = ac1.v(x20.sn)
let vc = ac2.v(x20.sn)
let det = ia*vc - vb*ib
let g = (ia*vc - va*ib)/det
let za = vc/det
let zb = vb/ia
let t20 = -g*zb/(za + zb)
let ia = -ac3.v.x235.vbrk#branch
let ib = -ac4.v.x235.vbrk#branch
let va = ac3.v(x235.azs)
let vb = ac3.v(x235.sn)
let vc = ac4.v(x235.sn)
let det = ia*vc - vb*ib
let g = (ia*vc - va*ib)/det
let za = vc/det
let zb = vb/ia
let t235 = -g*zb/(za + zb)

let dc20_db = db(t20[0])
let dc235_db = db(t235[0])
let sign20 = real(t20[0])
let sign235 = real(t235[0])
print dc20_db dc235_db sign20 sign235

let g20 = db(t20)
let g235 = db(t235)
let p20 = cph(t20)*180/pi
let p235 = cph(t235)*180/pi
meas ac fc20 when g20=0 fall=1
meas ac fc235 when g235=0 fall=1
meas ac ph20 find p20 at=$&fc20
meas ac ph235 find p235 at=$&fc235
let pm20_deg = 180 + ph20
let pm235_deg = 180 + ph235
let pm_deg = pm20_deg
if pm235_deg < pm20_deg
  let pm_deg = pm235_deg
end
if sign20 < 0
  echo "positive feedback at code 20: the autozero loop latches"
  let pm_deg = -180
end
if sign235 < 0
  echo "positive feedback at code 235: the autozero loop latches"
  let pm_deg = -180
end
let fc20_mhz = fc20/1e6
let fc235_mhz = fc235/1e6
print pm20_deg pm235_deg fc20_mhz fc235_mhz
print pm_deg
.endc
.end
