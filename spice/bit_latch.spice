* one-bit dynamic latch with column read
.subckt bit_latch BITX WR WEN CLR RSEL RDB COL VDDA VSS

* write path
* WEN is the device next to STORE, so the comparator's WR edges during the other pixels'
* conversions land on NW and not on the held bit.
XMW1 BITX WR NW VSS sg13_hv_nmos w=0.3u l=1u ad=0.102p as=0.102p pd=1.28u ps=1.28u
XMW2 NW WEN STORE VSS sg13_hv_nmos w=0.3u l=1u ad=0.102p as=0.102p pd=1.28u ps=1.28u

* clear
XMC STORE CLR VSS VSS sg13_hv_nmos w=0.3u l=1u ad=0.102p as=0.102p pd=1.28u ps=1.28u

* storage, 10 fF
XCS STORE VSS cap_cmim w=2.6u l=2.6u

* read device and row select
XMR NR STORE RDB VSS sg13_hv_nmos w=0.5u l=0.45u ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMS COL RSEL NR VSS sg13_hv_nmos w=0.5u l=0.45u ad=0.17p as=0.17p pd=1.68u ps=1.68u

.ends bit_latch
