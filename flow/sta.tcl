# flow/sta.tcl: the routed sequencer timed at one corner alone (flow/run.sh runs it once for the
# slow and once for the fast Liberty): the final layout, its RCX parasitics (nominal RC; the 5%
# derate of the SDC covers wires too), the committed SDC with its derate, clocks propagated.
# Environment: GELRAM_RESULTS (the flow's results folder), GELRAM_LIB (one Liberty file),
# GELRAM_SDC (flow/constraint.sdc). Prints the worst paths, then setup_ns and hold_ns.
read_liberty $::env(GELRAM_LIB)
read_db $::env(GELRAM_RESULTS)/6_final.odb
read_spef $::env(GELRAM_RESULTS)/6_final.spef
# the port delays follow the built tree (see the SDC)
set ::clock_tree_built 1
read_sdc $::env(GELRAM_SDC)

# worst setup-type (setup, recovery, clock gating) and hold-type (hold, removal) slack over all
# paths, after a check that every register is clocked and every endpoint constrained (a design
# with no path would give no slack at all)
sta::with_output_to_variable issues { check_setup -verbose }
if {[string trim $issues] ne ""} {
  puts stderr $issues
  puts stderr "sta.tcl: check_setup reports the problems above"
  exit 1
}
report_checks -path_delay max -format full_clock_expanded
report_checks -path_delay min -format full_clock_expanded
set setup [worst_slack -max]
set hold [worst_slack -min]
# a slack beyond the period means that no path was timed
if {!([string is double -strict $setup] && [string is double -strict $hold]
      && $setup < $clk_period && $hold < $clk_period)} {
  puts stderr "sta.tcl: no timed path (setup $setup, hold $hold)"
  exit 1
}
puts [format "setup_ns = %.4f" $setup]
puts [format "hold_ns = %.4f" $hold]
