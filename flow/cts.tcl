# PRE_CTS_TCL of the flow: the sequencer's clock tree built by hand, then TritonCTS told to skip
# every clock net. The sequencer sits inside a macro: its host drives the CLK pin, and everything
# behind the pin is the bank's charge, paid at every edge (design review E1). The stock tree
# (an H-tree of three sg13g2_buf_4 on every clock net, however few its sinks; delay buffers that
# balance the gated trees against the ungated one; a dummy load) cost 2.5 pC, 3 pJ, of the
# sequencer's 4.7 pJ an ACT-PRE cycle (doc/failures.md, stage 4). Here:
#  - CLK: one root buffer at the centroid of its sinks, so that the pin sees one input and its
#    wire, not a crowd of clock pins; sg13g2_buf_1 (2.3 fF in, 8.5 fC a cycle of its own against
#    13.7 for buf_2) drives the root's five sinks, about 26 fF with their wire;
#  - each gated clock (a clock gate's GCLK) drives its sinks directly while they are at most 8,
#    the kit's Liberty max_fanout; a net with more (gclk_seq, 11) is split into groups of at most
#    8 sinks, each behind a buf_2 at its group's centroid;
#  - no balancing: the gates' own delay is the skew between the trees, and hold is met on the
#    data paths by the timing repair after this stage (flow/post_cts.tcl).
# Environment: the flow's (ORFS cts.tcl sources this after loading 3_place.odb).

set block [ord::get_db_block]
set ::gelram_dbu [$block getDefUnits]
set fanout_max 8

# the input pins (sinks) on a net, and their centroid in um
proc net_sinks { net } {
  set sinks {}
  foreach it [$net getITerms] {
    if { [$it isInputSignal] } { lappend sinks $it }
  }
  return $sinks
}
proc centroid_um { iterms } {
  set sx 0.0
  set sy 0.0
  foreach it $iterms {
    lassign [$it getAvgXY] ok x y
    set sx [expr { $sx + $x }]
    set sy [expr { $sy + $y }]
  }
  set n [llength $iterms]
  return [list [expr { $sx / $n / $::gelram_dbu }] [expr { $sy / $n / $::gelram_dbu }]]
}
proc pin_names { iterms } {
  set names {}
  foreach it $iterms { lappend names "[[$it getInst] getName]/[[$it getMTerm] getName]" }
  return $names
}

set skip {}

# the root: CLK's sinks move behind one buffer
set clk [$block findNet CLK]
set sinks [net_sinks $clk]
insert_buffer -buffer_cell sg13g2_buf_1 -net CLK -location [centroid_um $sinks] \
  -buffer_name clkroot -net_name clk_root
lappend skip CLK clk_root
puts "cts.tcl: CLK drives clkroot, which drives [llength $sinks] sinks"

# every clock gate's output: direct, or split into groups of at most 8 behind buffers
foreach inst [$block getInsts] {
  if { [[$inst getMaster] getName] ne "sg13g2_lgcp_1" } { continue }
  set gclk [[$inst findITerm GCLK] getNet]
  set name [$gclk getName]
  lappend skip $name
  set sinks [net_sinks $gclk]
  set n [llength $sinks]
  if { $n <= $fanout_max } {
    puts "cts.tcl: $name drives its $n sinks directly"
    continue
  }
  # groups along x, at most 8 sinks each
  set sorted [lsort -command { apply { { a b } {
    expr { [lindex [$a getAvgXY] 1] - [lindex [$b getAvgXY] 1] } } } } $sinks]
  set groups [expr { ($n + $fanout_max - 1) / $fanout_max }]
  set size [expr { ($n + $groups - 1) / $groups }]
  for { set g 0 } { $g < $groups } { incr g } {
    set part [lrange $sorted [expr { $g * $size }] [expr { ($g + 1) * $size - 1 }]]
    set bname "clkbuf_${g}_[regsub -all {[^A-Za-z0-9_]} $name _]"
    insert_buffer -buffer_cell sg13g2_buf_2 -net $name -load_pins [pin_names $part] \
      -location [centroid_um $part] -buffer_name $bname -net_name "${bname}_net"
    lappend skip "${bname}_net"
  }
  puts "cts.tcl: $name drives $groups buffers for its $n sinks"
}

# TritonCTS builds nothing on these nets (the tree is the one above)
set_cts_config -skip_nets $skip
