# After the clock tree: port budgets now count from the built tree's mean arrival, so the SDC is
# read again before the timing repair that SKIP_CTS_REPAIR_TIMING=1 took out of cts.tcl.
set ::clock_tree_built 1
source $::env(KHABIT_SDC)
estimate_parasitics -placement
repair_timing_helper
set result [catch { detailed_placement } msg]
if { $result != 0 } {
  error "Detailed placement failed after post-CTS repair: $msg"
}
check_placement -verbose
