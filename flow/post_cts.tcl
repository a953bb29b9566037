# After the clock tree: the SDC again with the tree built, so that the port delays count from the
# clocks' mean arrival at the registers, then the timing repair the flow's CTS step would have made
# (SKIP_CTS_REPAIR_TIMING = 1 in config.mk) and a legal placement.
set ::clock_tree_built 1
source $::env(ZEBRA_SDC)
estimate_parasitics -placement
repair_timing_helper
detailed_placement
check_placement -verbose
