#!/bin/bash
# signoff benches `seq` and `seqreset`: an Icarus bench of the sequencer (bench/TB.sv) compiled
# into the run folder and run twice, on the RTL and on the routed netlist (make seq:
# build/seq/gelram_seq.v, the flow's final Verilog) with the kit's cell models; it prints both
# runs' figures, the second with the suffix _gates.
#   bash bench/seq.sh TB FIGURE...    (FIGURE: the lines that must appear, in both runs)
# Exits non-zero if a compilation or simulation fails, the netlist is missing or older than the
# RTL, or a figure line is missing.
set -euo pipefail
tb=$1; shift
dir=${SIGNOFF_DIR:?SIGNOFF_DIR is not set: signoff names the run folder}
rtl="rtl/gelram_seq.sv rtl/gelram_cg.sv"
net=build/seq/gelram_seq.v
cells=$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/verilog

iverilog -g2012 -Wall -I bench -o "$dir/${tb}_rtl.vvp" "bench/$tb.sv" $rtl
vvp -n "$dir/${tb}_rtl.vvp" > "$dir/${tb}_rtl.log"

# Icarus cannot compile the kit models' specify blocks ("sorry: ifnone with an edge-sensitive
# path") and does not drive $setuphold's delayed signals, which the models' functions read: the
# run folder gets a copy without specify blocks in which delayed_X is X itself (zero delay).
for f in $net $rtl; do [ -f "$f" ] || { echo "$tb: $f missing (make seq)" >&2; exit 1; }; done
for f in $rtl; do [ "$net" -nt "$f" ] || { echo "$tb: $net older than $f (make seq)" >&2; exit 1; }; done
sed -e '/^\s*specify/,/^\s*endspecify/d' -e 's/delayed_//g' "$cells/sg13g2_stdcell.v" > "$dir/cells.v"
iverilog -g2012 -DGATES -I bench -o "$dir/${tb}_gates.vvp" "bench/$tb.sv" "$net" "$dir/cells.v" \
  "$cells/sg13g2_udp.v"
vvp -n "$dir/${tb}_gates.vvp" > "$dir/${tb}_gates.log"

cat "$dir/${tb}_rtl.log" "$dir/${tb}_gates.log"
for f in "$@"; do
  grep -Eq "^$f = [0-9]+$" "$dir/${tb}_rtl.log" || { echo "$tb: figure $f missing" >&2; exit 1; }
  grep -Eq "^${f}_gates = [0-9]+$" "$dir/${tb}_gates.log" || { echo "$tb: figure ${f}_gates missing" >&2; exit 1; }
done
