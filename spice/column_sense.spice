* column read: precharge, sense at VDDA, result at VDDL
.subckt column_sense COL PRE_N COLBIT VDDL VDDA VSS

* precharge
XMPRE COL PRE_N VDDA VDDA sg13_hv_pmos w=1u l=0.4u ad=0.34p as=0.34p pd=2.68u ps=2.68u $ COL back up in a few ns

* sense inverter
* The trip point sits near 0.68 VDDA. A row that holds 1 and is not being read pulls COL
* back up once COL falls a threshold below its stored level (about 0.9 V at tt), so the
* trip point must stay well above that.
XMSP SENSE COL VDDA VDDA sg13_hv_pmos w=2u l=0.4u ad=0.68p as=0.68p pd=4.68u ps=4.68u $ strong pull-up
XMSN SENSE COL VSS VSS sg13_hv_nmos w=0.5u l=2u ad=0.17p as=0.17p pd=1.68u ps=1.68u $ weak pull-down

* down shift, thick oxide at VDDL
XMDP SENSEB SENSE VDDL VDDL sg13_hv_pmos w=1u l=0.4u ad=0.34p as=0.34p pd=2.68u ps=2.68u $ gate swings to VDDA
XMDN SENSEB SENSE VSS VSS sg13_hv_nmos w=0.5u l=0.45u ad=0.17p as=0.17p pd=1.68u ps=1.68u

* output inverter
XMON COLBIT SENSEB VSS VSS sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMOP COLBIT SENSEB VDDL VDDL sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u

.ends column_sense
