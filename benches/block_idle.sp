KHABIT block at rest in a conversion: supply power of one block
.include spice/block.spice
.include spice/bias.spice

.param lsb=3.90625m
.param vc={1.2+128*lsb}

* supplies, bias and references, the block's VDDA through its own ammeter
VDD VDDA 0 {vdd}
VAM VDDA VDDB 0
VGND VSS 0 0
IBIAS VDDA IBIAS 1u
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

* autozero at mid code until 10 us, then RAMP 10 LSB below SN, so that the comparator
* has decided and rests with WR high, as between the steps of a conversion
VAZS AZS 0 PWL(0 {vdd} 10u {vdd} 10.005u 0)
RAZ AZS AZ 1k
VAZBS AZBS 0 PWL(0 0 10u 0 10.005u {vdd})
RAZB AZBS AZB 1k
VRAMP RAMPS 0 PWL(0 {vc} 12u {vc} 12.02u {vc-10*lsb})
RRAMP RAMPS RAMP 2k
CLINE RAMP 0 4p

.options gmin=1e-15
.nodeset v(ibias)=0.85 v(vbn)=0.85

* latches cleared and enabled, so that no latch node is left without a DC path
XBLK PD0 PD1 PD2 PD3 VRST LO LO LO LO HI HI HI HI LO LO LO LO AZ AZB
+ HI HI HI HI HI HI HI HI HI HI HI HI HI COL RAMP LO VBN VBC VREFL VDDB VSS block

.control
save vam#branch v(vdda) v(xblk.wr) v(xblk.sn) v(xblk.xcmp.gp) v(xblk.xcmp.shg)
tran 10n 30u
meas tran iblock avg vam#branch from=20u to=30u
meas tran wr_end find v(xblk.wr) at=30u
let p_block_uw = 1e6 * v(vdda)[0] * iblock

* The autozero opening, as project figures: the PMOS switch gates pass 2.5 V, the shunt
* closes, and SN moves before RAMP leaves. The shunt must close after the gates are up.
let half = v(vdda)[0]/2
meas tran gp_up when v(xblk.xcmp.gp)=2.5 rise=1 from=10u
meas tran shunt_on when v(xblk.xcmp.shg)=$&half rise=1 from=10u
meas tran sn_before find v(xblk.sn) at=9.9u
meas tran sn_after find v(xblk.sn) at=11.9u
let gp_up_ns = (gp_up - 10u)*1e9
let shunt_ns = (shunt_on - 10u)*1e9
let sn_open_mv = (sn_after - sn_before)*1000
echo "gp_up_ns = $&gp_up_ns"
echo "shunt_ns = $&shunt_ns"
echo "sn_open_mv = $&sn_open_mv"

* a comparator that has not decided is no rest state
if wr_end < v(vdda)[0]/2
  echo "WR is low at the end; the block did not reach its rest state"
  let p_block_uw = 99
end
echo "p_block_uw = $&p_block_uw"
.endc
.end
