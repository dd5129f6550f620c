# Timing repair after the clock tree (SKIP_CTS_REPAIR_TIMING = 1): read the SDC again, so that the port
# budgets count from the built tree's mean arrival, then repair and legalise.
set ::clock_tree_built 1
source $::env(CTRL_FLOW_SDC)
repair_timing_helper
detailed_placement
