# KHABIT sequencer constraints

set clk_period 125.0

create_clock -name clk -period $clk_period [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

# 5 % derate, early and late, on cells and nets (clock and data)
set_timing_derate -early -cell_delay 0.95
set_timing_derate -late  -cell_delay 1.05
set_timing_derate -early -net_delay 0.95
set_timing_derate -late  -net_delay 1.05

# Liberty's fanout limit on IHP is 8; the repairs keep to it.
set_max_fanout 8 [current_design]

set inputs  [all_inputs -no_clocks]
set outputs [all_outputs]

# Ports are driven by a buf_4 and load 10 fF (the level shifters and the next block's gates).
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.010 $outputs

# I/O budgets: 20 % of the period each way against the tree's mean arrival (before the tree,
# against the ideal clock). rst_n is asynchronous to the registers but is released from the same
# clock outside, so it takes the same budget and the flow times recovery and removal.
source /opt/signoff/sdc.tcl
set outside [at_mean_arrival clk]
set_input_delay  {*}$outside -max [expr {0.2 * $clk_period}] $inputs
set_input_delay  {*}$outside -min 0.0 $inputs
set_output_delay {*}$outside -max [expr {0.2 * $clk_period}] $outputs
set_output_delay {*}$outside -min 0.0 $outputs
