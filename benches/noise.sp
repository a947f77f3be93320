comparator and input node noise, estimate from .noise plus autozero kT/C

* ngspice has no periodic noise analysis, so this is an estimate. The input-referred
* density of the comparator (autozero open, biased at its trip point) is integrated from
* 1/(2 pi 510 us), below which autozero cancels it, to pi/2 times the crossover of the
* autozero loop, over which it is sampled onto SN. The kT/C of SN is added in power.

.param lsb=3.90625m
.param vc={1.2+128*lsb}

* supplies and references
VDD VDDA 0 {vdd}
VGND VSS 0 0
VREFLS VREFLS 0 1.2
RREFL VREFLS VREFL 1k
VRSTS VRSTS 0 1.7
RRST VRSTS VRST 1k
VLOS LOS 0 0
RLO LOS LO 1k
VHIS HIS 0 {vdd}
RHI HIS HI 1k
VPRE PRE 0 {vdd}
RCOL PRE COL 100k
CPD0 PD0 0 30f
CPD1 PD1 0 30f
CPD2 PD2 0 30f
CPD3 PD3 0 30f

* thermal voltage at the corner temperature
BUT UT 0 V=8.617333e-5*(temper+273.15)
RUT UT 0 1meg

* comparator at the trip point, loop closed at DC only
* The inductor holds SN at the balance point of its own loop and leaves it floating at AC,
* as in conversion.
.subckt noisenet RAMP AZ AZB LO HI COL PD0 PD1 PD2 PD3 VRST VREFL VDDA VSS
IBIAS VDDA IBIAS 1u
CIBIAS IBIAS VSS 1p $ bias line to the pad
XBIAS IBIAS VBN VBC VDDA VSS bias
XPIX PD0 PD1 PD2 PD3 SN LO LO LO LO HI HI HI HI LO LO LO LO VRST VDDA VSS pixel_input
XCMP RAMP SN AZS AZ AZB WR VBN VBC VREFL VDDA VSS comparator
XL0 LO WR HI HI HI HI COL VDDA VSS bit_latch
XL1 LO WR HI HI HI HI COL VDDA VSS bit_latch
XL2 LO WR HI HI HI HI COL VDDA VSS bit_latch
XL3 LO WR HI HI HI HI COL VDDA VSS bit_latch
CWR WR VSS 5f
LBRK AZS SN 1e9
.ends noisenet

* the same loop, broken at SN for AC by a series voltage or a current into SN
.subckt loopnet RAMP AZ AZB LO HI COL PD0 PD1 PD2 PD3 VRST VREFL VDDA VSS
IBIAS VDDA IBIAS 1u
CIBIAS IBIAS VSS 1p $ bias line to the pad
XBIAS IBIAS VBN VBC VDDA VSS bias
XPIX PD0 PD1 PD2 PD3 SN LO LO LO LO HI HI HI HI LO LO LO LO VRST VDDA VSS pixel_input
XCMP RAMP SN AZS AZ AZB WR VBN VBC VREFL VDDA VSS comparator
XL0 LO WR HI HI HI HI COL VDDA VSS bit_latch
XL1 LO WR HI HI HI HI COL VDDA VSS bit_latch
XL2 LO WR HI HI HI HI COL VDDA VSS bit_latch
XL3 LO WR HI HI HI HI COL VDDA VSS bit_latch
CWR WR VSS 5f
VBRK SN AZS 0 ac 0
IINJ 0 SN 0 ac 0
.ends loopnet

* autozero closed, latches cleared
VAZS AZS 0 {vdd}
RAZ AZS AZ 1k
VAZBS AZBS 0 0
RAZB AZBS AZB 1k

* noise copy
VRN RSN 0 {vc} ac 1
RRN RSN RAMPN 2k
CLN RAMPN 0 4p
XN RAMPN AZ AZB LO HI COL PD0 PD1 PD2 PD3 VRST VREFL VDDA VSS noisenet

* loop copy: crossover of the autozero loop and the capacitance of SN
VRL RSL 0 {vc}
RRL RSL RAMPL 2k
CLL RAMPL 0 4p
XL RAMPL AZ AZB LO HI COL PD0 PD1 PD2 PD3 VRST VREFL VDDA VSS loopnet

* The bias diodes are fed by ideal current sources, so Newton can throw their nodes far
* off before they conduct. Start them, and SN, near their levels.
.nodeset v(xn.ibias)=0.85 v(xn.vbn)=0.85 v(xl.ibias)=0.85 v(xl.vbn)=0.85
.nodeset v(xn.sn)={vc} v(xl.sn)={vc}

* kit check: a poly resistor and a fully-on switch must each give kT/C on 1 pF
VCK CKS 0 1.2 ac 1
XRCK CKS CKR VSS rppd w=1u l=20u
CRCK CKR 0 1p
VGCK CKG 0 {vdd}
XMCK CKS CKG CKM VSS sg13_hv_nmos w=0.6u l=0.45u ad=0.204p as=0.204p pd=1.88u ps=1.88u
CMCK CKM 0 1p

.control
op
let ktq = v(ut)*1.602177e-19

* return ratio of the autozero loop, voltage then current injection
alter v.xl.vbrk acmag = 1
ac dec 20 1k 10g
alter v.xl.vbrk acmag = 0
alter i.xl.iinj acmag = 1
ac dec 20 1k 10g
let ia = -ac1.v.xl.vbrk#branch
let ib = -ac2.v.xl.vbrk#branch
let va = ac1.v(xl.azs)
let vb = ac1.v(xl.sn)
let vc = ac2.v(xl.sn)
let det = ia*vc - vb*ib
let g = (ia*vc - va*ib)/det
let za = vc/det
let zb = vb/ia
let tl = -g*zb/(za + zb)
let gl = db(tl)
meas ac fc when gl=0 fall=1
let ysn = imag(1/zb)
meas ac ysn1 find ysn at=1e6
let csn_ff = ysn1/(2*pi*1e6)*1e15
let f_hi = fc*pi/2
let f_lo = 1/(2*pi*510e-6)
let ktc_mv = sqrt(op1.ktq/(csn_ff*1e-15))*1000
set f_lo = "$&f_lo"
set f_hi = "$&f_hi"
set ktc_s = "$&ktc_mv"
set csn_s = "$&csn_ff"

* Each analysis opens its own plot, so every result is kept as a string.
noise v(xn.xcmp.out) VRN dec 20 $f_lo $f_hi
let vin_mv = inoise_total*1000
set vin_s = "$&vin_mv"

noise v(ckr) VCK dec 20 1 1e12
let res_ratio = onoise_total^2/(op1.ktq/1e-12)
set res_s = "$&res_ratio"

noise v(ckm) VCK dec 20 1 1e12
let sw_ratio = onoise_total^2/(op1.ktq/1e-12)

let res_ratio = $res_s
let vin_mv = $vin_s
let ktc_mv = $ktc_s
let csn_ff = $csn_s
let vn_mv = sqrt(vin_mv^2 + ktc_mv^2)
if res_ratio < 0.5 or res_ratio > 2 or sw_ratio < 0.5 or sw_ratio > 2
  echo "resistor or switch noise is not kT/C; the estimate cannot be trusted"
  let vn_mv = 99
end
print res_ratio sw_ratio
print csn_ff vin_mv ktc_mv
print vn_mv
.endc
.end
