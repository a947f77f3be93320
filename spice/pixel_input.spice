* pixel input network: four photodiode nodes onto the shared sense node SN
.subckt pixel_input PD0 PD1 PD2 PD3 SN SEL0 SEL1 SEL2 SEL3 SELB0 SELB1 SELB2 SELB3 RSTB0 RSTB1 RSTB2 RSTB3 VRST VDDA VSS

* select: CMOS so the whole 1.2 to 2.2 V range passes at 3.0 V
* The off PMOS, gate at VDDA, leaks into SN in proportion to its width (about 0.9 pA per um
* at ff_hot with SN at 1.2 V), so every select device is drawn at the minimum width.
XMS0N PD0 SEL0 SN VSS sg13_hv_nmos w=0.3u l=0.5u ad=0.102p as=0.102p pd=1.28u ps=1.28u
XMS0P PD0 SELB0 SN VDDA sg13_hv_pmos w=0.3u l=0.5u ad=0.102p as=0.102p pd=1.28u ps=1.28u
XMS1N PD1 SEL1 SN VSS sg13_hv_nmos w=0.3u l=0.5u ad=0.102p as=0.102p pd=1.28u ps=1.28u
XMS1P PD1 SELB1 SN VDDA sg13_hv_pmos w=0.3u l=0.5u ad=0.102p as=0.102p pd=1.28u ps=1.28u
XMS2N PD2 SEL2 SN VSS sg13_hv_nmos w=0.3u l=0.5u ad=0.102p as=0.102p pd=1.28u ps=1.28u
XMS2P PD2 SELB2 SN VDDA sg13_hv_pmos w=0.3u l=0.5u ad=0.102p as=0.102p pd=1.28u ps=1.28u
XMS3N PD3 SEL3 SN VSS sg13_hv_nmos w=0.3u l=0.5u ad=0.102p as=0.102p pd=1.28u ps=1.28u
XMS3P PD3 SELB3 SN VDDA sg13_hv_pmos w=0.3u l=0.5u ad=0.102p as=0.102p pd=1.28u ps=1.28u

* reset: PMOS, VRST sits at most at 2.1 V
XMR0 PD0 RSTB0 VRST VDDA sg13_hv_pmos w=0.5u l=0.5u ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMR1 PD1 RSTB1 VRST VDDA sg13_hv_pmos w=0.5u l=0.5u ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMR2 PD2 RSTB2 VRST VDDA sg13_hv_pmos w=0.5u l=0.5u ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMR3 PD3 RSTB3 VRST VDDA sg13_hv_pmos w=0.5u l=0.5u ad=0.17p as=0.17p pd=1.68u ps=1.68u

* hold capacitor, 7.3 x 7.3 um is about 80 fF, the most the block allows, against droop
XCSN SN VSS cap_cmim w=7.3u l=7.3u

.ends pixel_input
