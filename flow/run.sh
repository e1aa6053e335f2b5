#!/usr/bin/env bash
# flow/run.sh: the GELRAM sequencer (rtl/gelram_seq.sv) through the kit's stock OpenROAD flow
# (ORFS in $FLOW_HOME, platform ihp-sg13g2, flow/config.mk) to a routed, filled layout, then the
# routed block timed at the slow and the fast corner one at a time (flow/sta.tcl).
# Run from the project's root: by signoff (bench flow; its run folder is $SIGNOFF_DIR) or by hand
# (run folder build/flow). Prints name = number lines:
#   violations     detailed-route DRC errors + antenna-violating nets after detailed routing
#                  (5_2_route.json) + global-route overflow (5_1_grt.json), ORFS's metrics
#   slack_slow_ns  worst of setup and hold slack at the slow corner (1.08 V, 125 C), 5% derate
#   slack_fast_ns  the same at the fast corner (1.32 V, -40 C)
#   and, for the datasheet: cells, area_um2, die_area_um2, drv_violations (slew, capacitance and
#   fanout at the flow's end), setup and hold slack at each corner.
# Exits non-zero when a stage fails or a figure cannot be read.
set -euo pipefail
: "${FLOW_HOME:?FLOW_HOME must name the OpenROAD flow scripts}" "${PDK_ROOT:?PDK_ROOT must be set}"
root=$(pwd)
run=$(realpath -m "${SIGNOFF_DIR:-build/flow}")
work=$run/orfs
rm -rf "$work"
mkdir -p "$work"

# the stock Makefile with everything it writes under the run folder; 2 cores at most (shared machine)
if ! (cd "$work" && make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$root/flow/config.mk" \
      WORK_HOME="$work" NUM_CORES=2 finish > "$work/flow.log" 2>&1); then
  tail -n 40 "$work/flow.log" >&2
  echo "run.sh: the flow failed; its log is $work/flow.log" >&2
  exit 1
fi
results=$work/results/ihp-sg13g2/gelram_seq/base
logs=$work/logs/ihp-sg13g2/gelram_seq/base

# the flow's own metrics: a missing file or key stops the script (KeyError, non-zero exit)
python3 - "$logs" <<'PY'
import json, sys
logs = sys.argv[1]
grt = json.load(open(f"{logs}/5_1_grt.json"))
drt = json.load(open(f"{logs}/5_2_route.json"))
fin = json.load(open(f"{logs}/6_report.json"))
violations = (drt["detailedroute__route__drc_errors"]
              + drt["detailedroute__antenna__violating__nets"]
              + grt["globalroute__design__violations"])
drv = sum(fin[f"finish__timing__drv__{k}"] for k in ("max_slew", "max_cap", "max_fanout"))
print(f"violations = {violations}")
print(f"drv_violations = {drv}")
print(f"cells = {fin['finish__design__instance__count__stdcell']}")
print(f"area_um2 = {fin['finish__design__instance__area__stdcell']:.1f}")
print(f"die_area_um2 = {fin['finish__design__die__area']:.1f}")
PY

# each corner alone: its Liberty, the final layout and SPEF, the SDC with its 5% derate
lib=$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib
for corner in slow:sg13g2_stdcell_slow_1p08V_125C fast:sg13g2_stdcell_fast_1p32V_m40C; do
  name=${corner%%:*}
  if ! GELRAM_RESULTS=$results GELRAM_LIB=$lib/${corner#*:}.lib GELRAM_SDC=$root/flow/constraint.sdc \
       openroad -no_init -exit "$root/flow/sta.tcl" > "$work/sta_$name.log" 2>&1; then
    tail -n 20 "$work/sta_$name.log" >&2
    echo "run.sh: timing at the $name corner failed; its log is $work/sta_$name.log" >&2
    exit 1
  fi
  setup=$(sed -n 's/^setup_ns = \([-0-9.e+]*\)$/\1/p' "$work/sta_$name.log")
  hold=$(sed -n 's/^hold_ns = \([-0-9.e+]*\)$/\1/p' "$work/sta_$name.log")
  [[ $setup =~ ^-?[0-9]+\.[0-9]+$ && $hold =~ ^-?[0-9]+\.[0-9]+$ ]] || {
    echo "run.sh: no finite setup or hold slack in $work/sta_$name.log" >&2; exit 1; }
  echo "setup_slack_${name}_ns = $setup"
  echo "hold_slack_${name}_ns = $hold"
  echo "slack_${name}_ns = $(awk -v s="$setup" -v h="$hold" 'BEGIN { print (s < h ? s : h) }')"
done
