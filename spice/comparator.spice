* subthreshold comparator with Wilson load and autozero T-switch
.subckt comparator RAMP SN AZS AZ AZB WR VBN VBC VREFL VDDA VSS

* input pair and tail
XMT TAIL VBN VSS VSS sg13_hv_nmos w=2u l=4u ad=0.68p as=0.68p pd=4.68u ps=4.68u $ 1 uA from VBN
XM1 NA RAMP TAIL VSS sg13_hv_nmos w=4u l=1u ad=1.36p as=1.36p pd=8.68u ps=8.68u $ weak inversion, small gate-drain overlap
XM2 NX SN TAIL VSS sg13_hv_nmos w=4u l=1u ad=1.36p as=1.36p pd=8.68u ps=8.68u $ matched to XM1
XMC OUT CG NX VSS sg13_hv_nmos w=2u l=0.5u ad=0.68p as=0.68p pd=4.68u ps=4.68u $ cascode

* cascode gate follows RAMP
* A fixed cascode gate leaves the cascode in triode during autozero at the low codes,
* so the drain of XM2 moves by up to 0.8 V between autozero and decision and kicks
* 20 mV onto SN through its overlap. Following RAMP keeps that drain still.
XMF VSS RAMP CG CG sg13_hv_pmos w=8u l=1u ad=2.72p as=2.72p pd=16.68u ps=16.68u $ VSG near 0.55 V at 25 nA
XMFS CG VBC VDDA VDDA sg13_hv_pmos w=0.3u l=1u ad=0.102p as=0.102p pd=1.28u ps=1.28u $ about 25 nA from VBC

* Wilson load, each PMOS in its own well
XMP1 NB NB VDDA VDDA sg13_hv_pmos w=16u l=1u ad=5.44p as=5.44p pd=32.68u ps=32.68u $ wide, small VSG keeps headroom
XMP2 NA NB VDDA VDDA sg13_hv_pmos w=16u l=1u ad=5.44p as=5.44p pd=32.68u ps=32.68u $ matched to XMP1
XMP3 OUT NA NB NB sg13_hv_pmos w=4u l=0.5u ad=1.36p as=1.36p pd=8.68u ps=8.68u $ body to source, no body effect

* starved first inverter, then two plain inverters
XMI1P N1 OUT VDDA VDDA sg13_hv_pmos w=0.3u l=4u ad=0.102p as=0.102p pd=1.28u ps=1.28u $ weak, trip near VDDA - 0.85 V
XMI1N N1 OUT NS1 VSS sg13_hv_nmos w=0.3u l=0.45u ad=0.102p as=0.102p pd=1.28u ps=1.28u $ small gate load on OUT
XMI1S NS1 VBN VSS VSS sg13_hv_nmos w=0.2u l=4u ad=0.068p as=0.068p pd=1.08u ps=1.08u $ 0.1 uA limit
XMI2P N2 N1 VDDA VDDA sg13_hv_pmos w=0.6u l=0.4u ad=0.204p as=0.204p pd=1.88u ps=1.88u
XMI2N N2 N1 VSS VSS sg13_hv_nmos w=0.3u l=0.45u ad=0.102p as=0.102p pd=1.28u ps=1.28u
XMI3P WR N2 VDDA VDDA sg13_hv_pmos w=1u l=0.4u ad=0.34p as=0.34p pd=2.68u ps=2.68u $ drives four write gates
XMI3N WR N2 VSS VSS sg13_hv_nmos w=0.5u l=0.45u ad=0.17p as=0.17p pd=1.68u ps=1.68u

* autozero gate drivers, slow on the opening edge
* The drawn block puts about 10 fF of wiring on GP, so GP passes 2.5 V 0.5 to 0.7 us after
* AZ falls. The shunt must close after that, so SHG charges CSHG from a VBC current source
* and closes the shunt 0.7 to 1.1 us after AZ falls. Lengthening XMSHP instead would load GN
* and move the pedestal.
XMGNP GN AZB VDDA VDDA sg13_hv_pmos w=0.3u l=0.4u ad=0.102p as=0.102p pd=1.28u ps=1.28u
XMGNN GN AZB NGS VSS sg13_hv_nmos w=0.3u l=0.45u ad=0.102p as=0.102p pd=1.28u ps=1.28u
XMGNS NGS VBN VSS VSS sg13_hv_nmos w=0.2u l=4u ad=0.068p as=0.068p pd=1.08u ps=1.08u $ 0.1 uA, GN falls in about 170 ns
XMGPS NPS VBC VDDA VDDA sg13_hv_pmos w=0.3u l=1u ad=0.102p as=0.102p pd=1.28u ps=1.28u $ about 25 nA
XMGPP GP AZ NPS VDDA sg13_hv_pmos w=0.3u l=0.4u ad=0.102p as=0.102p pd=1.28u ps=1.28u
XMGPN GP AZ VSS VSS sg13_hv_nmos w=0.3u l=0.45u ad=0.102p as=0.102p pd=1.28u ps=1.28u
XMSHS NSS VBC VDDA VDDA sg13_hv_pmos w=2u l=1u ad=0.68p as=0.68p pd=4.68u ps=4.68u $ VBC current source, sets the SHG slope on XCSHG
XMSHP SHG GN NSS VDDA sg13_hv_pmos w=0.3u l=4u ad=0.102p as=0.102p pd=1.28u ps=1.28u $ weak, low trip so the shunt closes late
XMSHN SHG GN VSS VSS sg13_hv_nmos w=0.6u l=0.45u ad=0.204p as=0.204p pd=1.88u ps=1.88u
XCSHG SHG VSS cap_cmim w=4u l=4u $ sets the shunt delay, see above

* T-switch from OUT to AZS, middle node to VREFL while open
XMS1N OUT GN NM VSS sg13_hv_nmos w=0.6u l=0.45u ad=0.204p as=0.204p pd=1.88u ps=1.88u $ loop pole well above crossover
XMS1P OUT GP NM VDDA sg13_hv_pmos w=0.3u l=0.4u ad=0.102p as=0.102p pd=1.28u ps=1.28u
XMS2N NM GN AZS VSS sg13_hv_nmos w=0.7u l=0.45u ad=0.238p as=0.238p pd=2.08u ps=2.08u $ sized against the dummy for the pedestal
XMS2P NM GP AZS VDDA sg13_hv_pmos w=0.3u l=0.4u ad=0.102p as=0.102p pd=1.28u ps=1.28u
XMSH NM SHG VREFL VSS sg13_hv_nmos w=0.3u l=0.45u ad=0.102p as=0.102p pd=1.28u ps=1.28u

* NMOS dummy on AZS, gated by GP, takes back part of the switch channel charge
* so the pedestal stays between -1 and +3 mV over the input range
XMD2N AZS GP AZS VSS sg13_hv_nmos w=0.3u l=0.45u ad=0.102p as=0.102p pd=1.28u ps=1.28u

.ends comparator
