* step guards after control edges
* A bridge posts a breakpoint where its edge starts but none where it ends, so the first
* step after an edge can take a whole level-shifter flip at once. The kit's PSP103 has no
* Newton limiting, and ngspice retries a failed step from the failed iterate, so one such
* step ends the run. Each control line drives delayed copies that mark 50 ps to 8 ns after
* its edges, which covers the bridge edge, the kit buffer and the shifter.
.subckt edge_guard line
a1 line g1 guard1
a2 line g2 guard2
a3 line g3 guard3
a4 line g4 guard4
a5 line g5 guard5
a6 line g6 guard6
amark [g1 g2 g3 g4 g5 g6] [m1 m2 m3 m4 m5 m6] guard_mark
RM1 m1 0 1meg
RM2 m2 0 1meg
RM3 m3 0 1meg
RM4 m4 0 1meg
RM5 m5 0 1meg
RM6 m6 0 1meg
.ends edge_guard
.model guard1 d_buffer rise_delay=50p fall_delay=50p
.model guard2 d_buffer rise_delay=0.5n fall_delay=0.5n
.model guard3 d_buffer rise_delay=1n fall_delay=1n
.model guard4 d_buffer rise_delay=2n fall_delay=2n
.model guard5 d_buffer rise_delay=4n fall_delay=4n
.model guard6 d_buffer rise_delay=8n fall_delay=8n
.model guard_mark dac_bridge out_low=0 out_high={vddl} t_rise=0.5n t_fall=0.5n
