# GELRAM: 256-bit 1T1C embedded DRAM bank on IHP SG13G2.
# make all    build everything the benches need (the routed sequencer, co-simulation, the drawn column's GDS)
# make demo   the bank writes and reads checkerboard and inverse at typical (one bench, one corner)
# make test   what CI runs: build, then `signoff run` whole on every configuration in signoff/
# make tables the sizing tables (gm/ID, delay, leakage) from ngspice sweeps, into tools/tables/
# make seq    the sequencer through the OpenROAD flow (flow/run.sh) as netlists for the benches
# make flow   the same, and doc/seq_layout.png
# make plots-model  the model at every corner and the datasheet's curves from it (doc/*.png)

ifndef PDK_ROOT
$(error PDK_ROOT is not set: it must name the folder that holds ihp-sg13g2)
endif
STDCELL   = $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell
SEQ_RTL   = rtl/gelram_seq.sv rtl/gelram_cg.sv
CONFIGS   = $(wildcard signoff/*.toml)
RUNS      = $(filter-out %.limits.toml,$(CONFIGS))
JOBS     ?= 8

.PHONY: all seq cosim netlists check-generated demo test tables plots clean

all: seq cosim layout

# hand-written generators of the two repetitive netlists: `make netlists` rewrites the committed files
# after an edit of a generator; `make check-generated` (part of make test) proves they still agree
netlists: spice/gelram_ctrl.sp spice/gelram_bank.sp
spice/gelram_ctrl.sp: tools/gen_ctrl.py
	python3 tools/gen_ctrl.py $@
spice/gelram_bank.sp: tools/gen_bank.py
	python3 tools/gen_bank.py $@

check-generated:
	mkdir -p build/gen
	python3 tools/gen_ctrl.py build/gen/gelram_ctrl.sp
	python3 tools/gen_bank.py build/gen/gelram_bank.sp
	cmp build/gen/gelram_ctrl.sp spice/gelram_ctrl.sp
	cmp build/gen/gelram_bank.sp spice/gelram_bank.sp

# the sequencer as routed (design review E1): the OpenROAD flow (flow/run.sh, flow/config.mk, hooks)
# into build/flow, its final Verilog copied for the Icarus benches' gate-level runs, and the same
# netlist with each routed net's capacitance from the flow's SPEF written as a SPICE subcircuit for
# the benches that run the sequencer as transistors (tools/v2spice.py). The signoff bench `flow`
# runs the same script again in its own folder.
SEQ_RESULTS = build/flow/orfs/results/ihp-sg13g2/gelram_seq/base
SEQ_FLOW    = $(SEQ_RTL) flow/run.sh flow/config.mk flow/constraint.sdc flow/cts.tcl flow/post_cts.tcl \
              flow/sta.tcl flow/make_tracks.tcl flow/fastroute.tcl
seq: build/seq/gelram_seq.sp build/seq/gelram_seq.v
$(SEQ_RESULTS)/6_final.v $(SEQ_RESULTS)/6_final.spef $(SEQ_RESULTS)/6_final.gds &: $(SEQ_FLOW)
	SIGNOFF_DIR=build/flow bash flow/run.sh
build/seq/gelram_seq.v: $(SEQ_RESULTS)/6_final.v
	mkdir -p build/seq
	cp $< $@
build/seq/gelram_seq.sp: $(SEQ_RESULTS)/6_final.v $(SEQ_RESULTS)/6_final.spef tools/v2spice.py
	mkdir -p build/seq
	python3 tools/v2spice.py $(SEQ_RESULTS)/6_final.v $(SEQ_RESULTS)/6_final.spef \
	  $(STDCELL)/spice/sg13g2_stdcell.spice $@

# the command hosts that run the RTL sequencer inside ngspice (d_cosim, Icarus)
cosim: build/cosim/pattern_host.vvp build/cosim/wlsense_host.vvp
build/cosim/%_host.vvp: bench/%_host.sv $(SEQ_RTL)
	mkdir -p build/cosim
	iverilog -g2012 -o $@ $^

demo: all
	signoff sim signoff/gelram.toml pattern --corner tt

test: all check-generated
	@echo "== signoff/pending (figures not yet met and parts not yet built)"
	@cat signoff/pending
	@# the configurations run side by side (the small column run beside the bank's, whose long
	@# runs leave cores free at the start and end), each into its own log, printed when both end
	@mkdir -p build/ci; pids=""; for c in $(RUNS); do n=$$(basename $$c .toml); \
	  j=$(JOBS); [ "$$n" = column ] && j=3; \
	  signoff run -j $$j $$c > build/ci/$$n.log 2>&1 & pids="$$pids $$!"; done; \
	st=0; for p in $$pids; do wait $$p || st=1; done; \
	for c in $(RUNS); do echo "== signoff run $$c"; cat build/ci/$$(basename $$c .toml).log; done; exit $$st

tables:
	python3 tools/tables.py --build build/tables --out tools/tables

clean:
	rm -rf build

# the datasheet's model curves (needs matplotlib): the model at every corner, then model/plots.py
.PHONY: plots-model
plots-model: all
	signoff sim signoff/gelram.toml model
	python3 model/plots.py build/signoff/gelram.sim.model/spec/model doc

# the datasheet's plot of one activate-precharge at typical (needs matplotlib)
plots: all
	signoff sim signoff/gelram.toml waves --corner tt
	python3 tools/plot_waves.py build/signoff/gelram.sim.waves/spec/waves/tt "row 0 activate and precharge, tt, 27 C, VARY 1.2 V, VPP 3.3 V (bench waves)"

# the folded column drawn (stage 2): the kit's PCells written by KLayout (layout/pcells.py), placed and
# wired by gdstk (layout/column.py, needs `python3 -m pip install gdstk`); doc/column_layout.png, the
# committed picture of it, is drawn by layout/png.py. The GDS is built, never committed.
.PHONY: layout
KLAYOUT_TECH = $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout
layout: build/layout/gelram_column.gds doc/column_layout.png
build/layout/pcells.gds: layout/pcells.py
	mkdir -p build/layout
	KLAYOUT_PATH=$(KLAYOUT_TECH) klayout -zz -rd out=$@ -r layout/pcells.py
build/layout/gelram_column.gds: layout/column.py build/layout/pcells.gds
	python3 layout/column.py build/layout/pcells.gds $@
doc/column_layout.png: build/layout/gelram_column.gds layout/png.py
	klayout -zz -rd gds=$< -rd lyp=$(KLAYOUT_TECH)/tech/sg13g2.lyp -rd png=$@ -r layout/png.py

# doc/seq_layout.png, the committed picture of the sequencer's routed layout (the run of `make seq`)
.PHONY: flow
flow: doc/seq_layout.png
doc/seq_layout.png: $(SEQ_RESULTS)/6_final.gds layout/png.py
	klayout -zz -rd gds=$< -rd lyp=$(KLAYOUT_TECH)/tech/sg13g2.lyp -rd png=$@ -rd size=480x480 -r layout/png.py
