* column read: precharge, sense at VDDA, result at VDDL
.subckt column_sense COL PRE_N COLBIT VDDL VDDA VSS

* precharge, restores COL within one 125 ns clock
XMPRE COL PRE_N VDDA VDDA sg13_hv_pmos w=1u l=0.4u ad=0.34p as=0.34p pd=2.68u ps=2.68u

* sense inverter
* The trip point sits near 0.68 VDDA, above the level where the read devices of other rows
* holding a 1 start to pull COL back up (their stored level less one threshold).
XMSP SENSE COL VDDA VDDA sg13_hv_pmos w=2u l=0.4u ad=0.68p as=0.68p pd=4.68u ps=4.68u
XMSN SENSE COL VSS VSS sg13_hv_nmos w=0.5u l=2u ad=0.17p as=0.17p pd=1.68u ps=1.68u

* down shift, thick oxide at VDDL
XMDP SENSEB SENSE VDDL VDDL sg13_hv_pmos w=1u l=0.4u ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMDN SENSEB SENSE VSS VSS sg13_hv_nmos w=0.5u l=0.45u ad=0.17p as=0.17p pd=1.68u ps=1.68u

* output inverter
XMON COLBIT SENSEB VSS VSS sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMOP COLBIT SENSEB VDDL VDDL sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u

.ends column_sense
