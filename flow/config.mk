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
# hold repaired to 0.1 ns beyond zero, so that the nominal-RC extraction after routing keeps it
export HOLD_SLACK_MARGIN = 0.1

# ~110 cells from synthesis (31 flops, 6 clock gates): a modest utilization leaves room for the
# port, tree and hold buffers (~210 cells when routed) and the 42 pins; the platform's
# 17.5 um margin holds its TopMetal power ring
export CORE_UTILIZATION  = 30
export CORE_ASPECT_RATIO = 1

# the Liberty's fanout limit of 8 binds the clock tree too: leaves in clusters of 8 at most, and
# buffers along the root
export CTS_CLUSTER_SIZE  = 8
export CTS_BUF_DISTANCE  = 100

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
