# POST_CTS_TCL of the flow (with SKIP_CTS_REPAIR_TIMING = 1): once the tree is built, the port
# delays follow it (flow/constraint.sdc), so the SDC is read again before timing is repaired;
# the stock stage would repair hold against the CLK port's edge. SDC_FILE is unset in this stage,
# hence GELRAM_SDC.
# (the stage has placed the tree and estimated its parasitics just before)
set ::clock_tree_built 1
source $::env(GELRAM_SDC)
# The nets that move in every ACT-PRE cycle, from the root's flop t and the strobes (the keep nets
# of rtl/gelram_seq.sv), stay as synthesized: hold is met on the paths' quiet branches behind them
# (BRA's inputs, the REF and RD/WR decode), where a delay cell does not switch with each cycle.
# ROWEN, which is also a port, is not among them: its pin's hold is met on its own path.
set_dont_touch [get_nets -quiet {t ok ap acc_act acc_pre acc_ap ap_left}]
repair_timing_helper
detailed_placement
check_placement -verbose
