#!/usr/bin/env bash
# Sequencer OpenROAD flow
set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
run_dir=$root/build/flow
work_dir=$run_dir/work
export_dir=$run_dir/export
jobs=2

fail() {
  echo "flow: FAILED: $*" >&2
  exit 1
}

# Check the tools and the kit
export FLOW_HOME=${FLOW_HOME:-/opt/orfs/flow}
export PDK_ROOT=${PDK_ROOT:-/opt/pdk}
for tool in make yosys openroad sta; do
  command -v "$tool" >/dev/null || fail "$tool is missing"
done
[ -f "$FLOW_HOME/Makefile" ] || fail "no flow Makefile under $FLOW_HOME"
[ -f "$root/rtl/rdo_seq.sv" ] || fail "rtl/rdo_seq.sv is missing"

lib_dir=$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib
declare -A liberty=(
  [slow]=$lib_dir/sky130_fd_sc_hd__ss_100C_1v40.lib
  [fast]=$lib_dir/sky130_fd_sc_hd__ff_n40C_1v95.lib
)
for corner in slow fast; do
  [ -f "${liberty[$corner]}" ] || fail "missing Liberty ${liberty[$corner]}"
done

# Start from an empty run folder
rm -rf "$run_dir"
mkdir -p "$work_dir" "$export_dir"

# Run the stock flow one stage at a time
# The flow runs from the run folder with its own work home, so nothing is written under FLOW_HOME.
flow_make() {
  make -C "$run_dir" -f "$FLOW_HOME/Makefile" \
    DESIGN_CONFIG="$root/flow/config.mk" \
    WORK_HOME="$work_dir" \
    NUM_CORES=$jobs \
    "$@"
}

for stage in synth floorplan place cts route; do
  echo "flow: running $stage"
  if ! flow_make "$stage" >"$run_dir/$stage.out" 2>&1; then
    tail -n 30 "$run_dir/$stage.out" >&2
    fail "stage $stage, see $run_dir/$stage.out"
  fi
done

logs=$work_dir/logs/sky130hd/rdo_seq/base
results=$work_dir/results/sky130hd/rdo_seq/base
reports=$work_dir/reports/sky130hd/rdo_seq/base
route_log=$logs/5_2_route.log
route_metrics=$logs/5_2_route.json
routed_odb=$results/5_route.odb
for file in "$route_log" "$route_metrics" "$reports/5_route_drc.rpt" "$routed_odb"; do
  [ -f "$file" ] || fail "missing $file"
done

# Read the violations of the last routing pass
echo "flow: reading route violations"
grep -q 'DRT-0198\] Complete detail routing' "$route_log" || fail "detailed routing did not complete"
log_violations=$(grep -oE 'DRT-0199\][[:space:]]+Number of violations = [0-9]+' "$route_log" \
  | tail -n 1 | grep -oE '[0-9]+$') || fail "no violation count in $route_log"
metric_violations=$(python3 - "$route_metrics" <<'EOF'
import json
import sys

metrics = json.load(open(sys.argv[1]))
print(int(metrics["detailedroute__route__drc_errors"]))
EOF
) || fail "no violation count in $route_metrics"
[ "$log_violations" = "$metric_violations" ] \
  || fail "route log gives $log_violations violations, metrics give $metric_violations"
echo "flow: $log_violations violations after detailed routing"

# Extract the routed design
echo "flow: extracting the routed design"
if ! ROUTED_ODB=$routed_odb RCX_RULES=$FLOW_HOME/platforms/sky130hd/rcx_patterns.rules \
    EXPORT_DIR=$export_dir \
    openroad -no_init -no_splash -threads 1 -exit "$root/flow/export.tcl" \
    >"$run_dir/export.out" 2>&1; then
  tail -n 30 "$run_dir/export.out" >&2
  fail "extraction, see $run_dir/export.out"
fi
[ -s "$export_dir/rdo_seq.v" ] && [ -s "$export_dir/rdo_seq.spef" ] || fail "no routed netlist or SPEF"

# Time the routed design at each corner
declare -A figures=()
for corner in slow fast; do
  echo "flow: timing the $corner corner"
  sta_log=$run_dir/sta_$corner.out
  if ! STA_LIBERTY=${liberty[$corner]} STA_SDC=$root/flow/constraint.sdc EXPORT_DIR=$export_dir \
      sta -no_init -no_splash -threads 1 -exit "$root/flow/sta.tcl" >"$sta_log" 2>&1; then
    tail -n 30 "$sta_log" >&2
    fail "timing at $corner, see $sta_log"
  fi
  for name in setup_slack_ns hold_slack_ns late_derate_pct early_derate_pct; do
    value=$(awk -v name="$name" '$1 == "result" && $2 == name { print $3 }' "$sta_log")
    [[ "$value" =~ ^-?[0-9]+(\.[0-9]+)?$ ]] || fail "no $name at $corner in $sta_log"
    figures[$corner.$name]=$value
  done
  echo "flow: $corner corner setup slack ${figures[$corner.setup_slack_ns]} ns, hold slack ${figures[$corner.hold_slack_ns]} ns"
done

# Take the worst of the two corners
worst() {
  python3 -c 'import sys; print(f"{min(float(v) for v in sys.argv[1:]):.3f}")' "$@"
}
setup=$(worst "${figures[slow.setup_slack_ns]}" "${figures[fast.setup_slack_ns]}")
hold=$(worst "${figures[slow.hold_slack_ns]}" "${figures[fast.hold_slack_ns]}")
derate=$(worst "${figures[slow.late_derate_pct]}" "${figures[slow.early_derate_pct]}" \
  "${figures[fast.late_derate_pct]}" "${figures[fast.early_derate_pct]}")

# Report the processor time of every step
times >"$run_dir/times.out"
read -r child_user child_system < <(tail -n 1 "$run_dir/times.out")
cpu=$(python3 -c '
import re, sys
total = 0.0
for text in sys.argv[1:]:
    minutes, seconds = re.fullmatch(r"(\d+)m([\d.]+)s", text).groups()
    total += 60 * int(minutes) + float(seconds)
print(round(total))' "${child_user:-0m0s}" "${child_system:-0m0s}")
echo "flow: done in $cpu s of processor time"

echo "route_violations = $log_violations"
echo "setup_slack_ns = $setup"
echo "hold_slack_ns = $hold"
echo "derate_pct = $derate"
