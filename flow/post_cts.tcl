# after clock tree synthesis

source $::env(GLOBOOST_ROOT)/flow/untree.tcl
source $::env(GLOBOOST_ROOT)/flow/padding.tcl

# repair timing with the port driving the clock
estimate_parasitics -placement
repair_timing_helper
detailed_placement
check_placement -verbose
