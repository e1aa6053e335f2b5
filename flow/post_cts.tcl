# POST_CTS_TCL of the flow (with SKIP_CTS_REPAIR_TIMING = 1): once the tree is built, the port
# delays follow it (flow/constraint.sdc), so the SDC is read again before timing is repaired;
# the stock stage would repair hold against the CLK port's edge. SDC_FILE is unset in this stage,
# hence GELRAM_SDC.
# (the stage has placed the tree and estimated its parasitics just before)
set ::clock_tree_built 1
source $::env(GELRAM_SDC)
repair_timing_helper
detailed_placement
check_placement -verbose
