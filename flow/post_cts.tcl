# POST_CTS_TCL of the flow (with SKIP_CTS_REPAIR_TIMING = 1): once the tree is built, the port
# delays follow it (flow/constraint.sdc), so the SDC is read again before timing is repaired;
# the stock stage would repair hold against the CLK port's edge. SDC_FILE is unset in this stage,
# hence GELRAM_SDC.
# (the stage has placed the tree and estimated its parasitics just before)
set ::clock_tree_built 1
source $::env(GELRAM_SDC)
# early and late, flops on the tree's root that switch in every ACT-PRE cycle, stay as
# synthesized: hold (their paths into the gated registers, whose clock comes a gate later) is met
# on the quiet branches behind them, where a delay cell does not switch with each cycle, and not on
# their own nets. ROWEN, a port too, is not among them: its pin's hold is met on its own path.
set_dont_touch [get_nets -quiet {early late}]
repair_timing_helper
detailed_placement
check_placement -verbose
