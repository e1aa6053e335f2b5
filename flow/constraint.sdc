# Timing constraints of the GELRAM sequencer (gelram_seq), read by the flow and by flow/sta.tcl.
# Units: ns and pF (the kit's Liberty).
#
# Assumption: the host (the microcontroller's bus logic) and the bank lie on the same die as the
# sequencer, a few hundred um away at most, and the host's flops hang on the same clock tree.
# The host launches the strobes, addresses and data from its flops on CLK and captures DOUT,
# REFUSED and IDLE in its flops at the next edge: 30% of the period is left to it on each side
# (clock-to-output and wire, or wire and setup). The bank is self-timed: it needs ROWEN, BRA, CSL,
# LPRE_N, WE and DW settled well within the cycle (30% of it is left to it, as to the host). It
# returns DR from its io read latches, which a RD's CSL joins at edge k and DOUT takes at edge k+1:
# DR is valid 60% of the period after edge k (CSL's clock-to-output, the column switch and the
# latch) and holds until the next read.
#
# Port delays count from the clock's arrival at this block's registers once the tree is built (the
# host's flops see the same tree), and from the CLK port before it. A script that sets
# ::clock_tree_built to 1 reads this file after the tree and its parasitics are loaded
# (flow/post_cts.tcl in the flow, flow/sta.tcl after routing).

current_design gelram_seq

# command clock, 50 MHz at most (architecture, Sequencer)
set clk_period 20.0
create_clock -name CLK -period $clk_period [get_ports CLK]
if {[info exists ::clock_tree_built] && $::clock_tree_built} {
  set_propagated_clock [get_clocks CLK]
}
# jitter of the host's clock and margin for what the extraction leaves out
set_clock_uncertainty -setup 0.2 [get_clocks CLK]
set_clock_uncertainty -hold 0.05 [get_clocks CLK]

# the 5% on-chip variation that the specification's slack rows name, on cells and nets alike
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# every input driven by a mid-size kit buffer (the host's and the bank's output stages)
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]

set host_in  [get_ports {ACT RD WR PRE REF RA[*] CA[*] DIN[*] RST_N}]
set host_out [get_ports {DOUT[*] REFUSED IDLE}]
set bank_out [get_ports {BRA[*] ROWEN CSL[*] LPRE_N WE DW[*]}]

# loads: a host flop's input and ~100 um of wire; the bank's lines run across its 16 columns
# (~250 um of wire and the gates on them)
set_load 0.01 $host_out
set_load 0.05 $bank_out

# Once the tree is built, port delays count from the clock's arrival at one register: the one
# nearest the mean arrival (the tree balances them within ~0.1 ns). As a -reference_pin the timer
# takes its arrival at each corner and edge, so a session with both corners (the flow) stays
# right at each.
set ref {}
if {[info exists ::clock_tree_built] && $::clock_tree_built} {
  set ck [all_registers -edge_triggered -clock_pins]
  set mean 0.0
  foreach p $ck { set mean [expr {$mean + [get_property $p arrival_max_rise] / [llength $ck]}] }
  set best 1e9
  foreach p $ck {
    set d [expr {abs([get_property $p arrival_max_rise] - $mean)}]
    if {$d < $best} { set best $d; set ref [list -reference_pin $p] }
  }
}

set_input_delay  -clock CLK {*}$ref -max [expr {0.3 * $clk_period}] $host_in
set_input_delay  -clock CLK {*}$ref -min 0.1 $host_in
set_input_delay  -clock CLK {*}$ref -max [expr {0.6 * $clk_period}] [get_ports {DR[*]}]
set_input_delay  -clock CLK {*}$ref -min 0.1 [get_ports {DR[*]}]
set_output_delay -clock CLK {*}$ref -max [expr {0.3 * $clk_period}] [concat $host_out $bank_out]
set_output_delay -clock CLK {*}$ref -min 0.0 [concat $host_out $bank_out]

# RST_N asserts at any time and its release is synchronised here: it reaches only the reset pins
# of the two-flop synchroniser (rsync), whose release waits two CLK edges, so its recovery and
# removal against CLK do not bear on function
set_false_path -from [get_ports RST_N]
