* level shifter, VDDL logic to VDDA with true and complement outputs
* Lines that need no complement use level_shifter_core alone.

.subckt level_shifter A Y YB VDDL VDDA VSS
XCORE A Y NXB VDDL VDDA VSS level_shifter_core

* complement output
XMBN YB NXB VSS VSS sg13_hv_nmos w=1u l=0.45u ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMBP YB NXB VDDA VDDA sg13_hv_pmos w=2u l=0.4u ad=0.68p as=0.68p pd=4.68u ps=4.68u
.ends level_shifter

.subckt level_shifter_core A Y NXB VDDL VDDA VSS

* input complement at VDDL
XMIN AB A VSS VSS sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMIP AB A VDDL VDDL sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u

* cross-coupled pair
* The pull-downs see only VDDL on their gates and must still win against a fast PMOS
* at 3.6 V (sf_cold).
XMN1 NX A VSS VSS sg13_hv_nmos w=7.2u l=0.45u ad=2.448p as=2.448p pd=15.08u ps=15.08u $ W/L 16
XMN2 NXB AB VSS VSS sg13_hv_nmos w=7.2u l=0.45u ad=2.448p as=2.448p pd=15.08u ps=15.08u $ W/L 16
XMP1 NX NXB VDDA VDDA sg13_hv_pmos w=0.5u l=1u ad=0.17p as=0.17p pd=1.68u ps=1.68u $ W/L 0.5, weak
XMP2 NXB NX VDDA VDDA sg13_hv_pmos w=0.5u l=1u ad=0.17p as=0.17p pd=1.68u ps=1.68u $ W/L 0.5, weak

* true output
XMYN Y NX VSS VSS sg13_hv_nmos w=1u l=0.45u ad=0.34p as=0.34p pd=2.68u ps=2.68u $ 5 ns edge into 0.5 pF
XMYP Y NX VDDA VDDA sg13_hv_pmos w=2u l=0.4u ad=0.68p as=0.68p pd=4.68u ps=4.68u

.ends level_shifter_core
