# After the clock tree: read the SDC again against the built tree (propagated clocks), then repair
# setup and hold at both corners and legalise what repair moved.
set ::clock_tree_built 1
source $::env(RX_LOGIC_SDC)
estimate_parasitics -placement
repair_timing_helper
detailed_placement
check_placement -verbose
