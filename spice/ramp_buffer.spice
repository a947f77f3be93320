* ramp buffer: two-stage Miller OTA, unity gain through FB, drives the global RAMP line
.subckt ramp_buffer IN FB RAMP VBN VDDA VSS

* tail, 6 uA from VBN
XM5 TAIL VBN VSS VSS sg13_hv_nmos w=12u l=4u ad=4.08p as=4.08p pd=24.68u ps=24.68u

* input pair, wide for weak inversion and low VGS at the 1.2 V end
XM1 MIR FB TAIL VSS sg13_hv_nmos w=20u l=1u ad=6.8p as=6.8p pd=40.68u ps=40.68u
XM2 X IN TAIL VSS sg13_hv_nmos w=20u l=1u ad=6.8p as=6.8p pd=40.68u ps=40.68u

* mirror load, one tenth of M6 so X sits at M6's own VSG
XM3 MIR MIR VDDA VDDA sg13_hv_pmos w=8u l=0.5u ad=2.72p as=2.72p pd=16.68u ps=16.68u
XM4 X MIR VDDA VDDA sg13_hv_pmos w=8u l=0.5u ad=2.72p as=2.72p pd=16.68u ps=16.68u

* output driver, short and wide for gm, sets the second pole with the line
XM6 RAMP X VDDA VDDA sg13_hv_pmos w=80u l=0.5u ad=27.2p as=27.2p pd=160.68u ps=160.68u

* output sink, 30 uA in five mirror units
XM7A RAMP VBN VSS VSS sg13_hv_nmos w=12u l=4u ad=4.08p as=4.08p pd=24.68u ps=24.68u
XM7B RAMP VBN VSS VSS sg13_hv_nmos w=12u l=4u ad=4.08p as=4.08p pd=24.68u ps=24.68u
XM7C RAMP VBN VSS VSS sg13_hv_nmos w=12u l=4u ad=4.08p as=4.08p pd=24.68u ps=24.68u
XM7D RAMP VBN VSS VSS sg13_hv_nmos w=12u l=4u ad=4.08p as=4.08p pd=24.68u ps=24.68u
XM7E RAMP VBN VSS VSS sg13_hv_nmos w=12u l=4u ad=4.08p as=4.08p pd=24.68u ps=24.68u

* Miller compensation, CC of 1.9 pF for unity gain near 5 MHz
* RZ a little above 1/gm6 moves the zero into the left half plane.
XRZ X NZ VSS rppd w=1u l=12u
XCC NZ RAMP cap_cmim w=36u l=36u

.ends ramp_buffer
