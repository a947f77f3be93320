* bias: VBN from IBIAS, PMOS bias VBC for the cascode-gate followers
.subckt bias IBIAS VBN VBC VDDA VSS

* reference diode, mirrors copy it at l=4u and 0.5 uA per um of w
XMN0 IBIAS IBIAS VSS VSS sg13_hv_nmos w=2u l=4u ad=0.68p as=0.68p pd=4.68u ps=4.68u

* pin filter, keeps bench and line noise off the VBN line
* A long NMOS in triode gives about 200 kOhm, so with the gates on VBN the pole sits near 1 MHz. An rppd here
* (5 kOhm) filtered nothing beside the diode's own 35 kOhm, and its model stalled the
* solver whenever a step threw IBIAS far off.
XMRF IBIAS VDDA VBN VSS sg13_hv_nmos w=0.3u l=10u ad=0.102p as=0.102p pd=1.28u ps=1.28u
XCF VBN VSS cap_cmim w=10u l=10u

* PMOS bias at 0.25 uA, mirrored at about 1/10 in each comparator
XMN1 VBC VBN VSS VSS sg13_hv_nmos w=0.5u l=4u ad=0.17p as=0.17p pd=1.68u ps=1.68u $ 0.25 uA
XMP0 VBC VBC VDDA VDDA sg13_hv_pmos w=3u l=1u ad=1.02p as=1.02p pd=6.68u ps=6.68u
XCC VBC VDDA cap_cmim w=10u l=10u $ holds VBC to VDDA

.ends bias
