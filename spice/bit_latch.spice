* one-bit dynamic latch with column read
.subckt bit_latch BITX WR WEN CLR RSEL RDB COL VDDA VSS

* write path
* WEN is the device next to STORE, so the comparator's WR edges during the other pixels'
* conversions land on NW and not on the held bit.
XMW1 BITX WR NW VSS sg13_hv_nmos w=0.3u l=1u ad=0.102p as=0.102p pd=1.28u ps=1.28u $ long, low leakage
XMW2 NW WEN STORE VSS sg13_hv_nmos w=0.3u l=1u ad=0.102p as=0.102p pd=1.28u ps=1.28u $ long, low leakage

* clear
XMC STORE CLR VSS VSS sg13_hv_nmos w=0.3u l=1u ad=0.102p as=0.102p pd=1.28u ps=1.28u $ long, low leakage

* storage
XCS STORE VSS cap_cmim w=2.6u l=2.6u $ 10 fF for the 300 us hold at 70 C

* read device and row select
XMR NR STORE RDB VSS sg13_hv_nmos w=0.5u l=0.45u ad=0.17p as=0.17p pd=1.68u ps=1.68u $ small gate, small read kick
XMS COL RSEL NR VSS sg13_hv_nmos w=0.5u l=0.45u ad=0.17p as=0.17p pd=1.68u ps=1.68u $ small drain on COL

.ends bit_latch
