# ORFS design configuration of the GELRAM sequencer (gelram_seq) on IHP SG13G2.
# Read by the stock flow ($FLOW_HOME/Makefile, PLATFORM ihp-sg13g2) through flow/run.sh, which
# sets WORK_HOME to its run folder; paths here count from this folder (DESIGN_DIR).
export DESIGN_NAME     = gelram_seq
export PLATFORM        = ihp-sg13g2

# the RTL itself, read by slang with SYNTHESIS defined: the clock gates become the kit's
# sg13g2_lgcp_1 (instantiated, so the platform's dont_use of it only keeps the resizer off it)
export VERILOG_FILES      = $(DESIGN_DIR)/../rtl/gelram_seq.sv $(DESIGN_DIR)/../rtl/gelram_cg.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE           = $(DESIGN_DIR)/constraint.sdc

# the kit's own Liberty (the platform keeps older copies); the flow repairs both corners at once
export CORNERS         = slow fast
export SLOW_LIB_FILES  = $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES  = $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
export TYP_LIB_FILES   = $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib
# hold repaired to 0.05 ns beyond zero (stage 3: 0.1): each hold delay on a path that moves in an
# ACT-PRE cycle is paid at every cycle; 0.02 ns left the routed block's hold slack at the slow
# corner at -0.004 ns (flow/sta.tcl, nominal-RC extraction; doc/failures.md, stage 4)
export HOLD_SLACK_MARGIN = 0.05

# The sequencer sits inside the bank's macro (design review E1; architecture, revision 3): every
# wire and buffer it has is charged at the bank's edges, so the flow is made lean.
# A small die: ~150 cells (~2,700 um2, hold delays included) at 60% of the core keep wires short;
# placement at 70% density spreads them no further than routing needs. The platform's 17.5 um
# margin around the core holds its TopMetal power ring.
export CORE_UTILIZATION  = 60
export CORE_ASPECT_RATIO = 1
export PLACE_DENSITY     = 0.7

# No port buffers: the host's and the bank's drivers sit a few hundred um away at most (the SDC's
# driving cell and loads), so every input pin drives its gates and every output flop drives its
# pin itself. ORFS buffers every port by default (41 buffers, toggling with each strobe).
export DONT_BUFFER_PORTS = 1

# The clock tree by hand (flow/cts.tcl, before TritonCTS, which then skips every clock net): one
# root buffer on CLK, the clock gates driving their registers directly within the Liberty's fanout
# limit of 8, no delay buffers balancing the gated trees against the ungated one
export PRE_CTS_TCL       = $(DESIGN_DIR)/cts.tcl

# tracks on the cells' grid (site 0.48 x 3.78 um = 9 x 0.42) and 30% of each layer held back in
# global routing: the platform's tracks miss the pins' grid, which slows detailed routing
# (signoff help closing, ihp-sg13g2)
export MAKE_TRACKS       = $(DESIGN_DIR)/make_tracks.tcl
export FASTROUTE_TCL     = $(DESIGN_DIR)/fastroute.tcl

# fillers only, no decap cells (signoff help closing, ihp-sg13g2)
export FILL_CELLS        = sg13g2_fill_1 sg13g2_fill_2

# the tree's timing repair runs in flow/post_cts.tcl, after the SDC is read again with the
# tree's latency in its port delays; GELRAM_SDC names it there (SDC_FILE is unset by then)
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL           = $(DESIGN_DIR)/post_cts.tcl
export GELRAM_SDC             = $(DESIGN_DIR)/constraint.sdc

# Minimum-size logic: at 50 MHz the sequencer has over 6 ns of setup slack at the slow corner, so
# a stronger gate buys nothing and its larger input and drain charge is paid at every toggle; ABC
# maps for area, and the platform's dont-use list is extended by every logic cell above size 1
# (buffers stay free for the flow's repairs)
export ABC_AREA = 1
export DONT_USE_CELLS += sg13g2_inv_2 sg13g2_inv_4 sg13g2_inv_8 sg13g2_inv_16 \
  sg13g2_nand2_2 sg13g2_nand2b_2 sg13g2_nor2_2 sg13g2_nor2b_2 sg13g2_nor3_2 sg13g2_nor4_2 \
  sg13g2_and2_2 sg13g2_and3_2 sg13g2_and4_2 sg13g2_or2_2 sg13g2_or3_2 sg13g2_or4_2 \
  sg13g2_a21o_2 sg13g2_a21oi_2 sg13g2_mux2_2 sg13g2_dfrbpq_2 sg13g2_dfrbp_2 sg13g2_sdfrbp_2 \
  sg13g2_sdfrbpq_2
