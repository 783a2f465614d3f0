#!/usr/bin/env bash
# Collapsed-state bench checks
set -uo pipefail

work=build/tests/collapse
mkdir -p "$work"
failures=0

# Run the collapse bench at tt on a stand-in and list its figures as NAME=VALUE lines
run_collapse() {
  local name=$1 config="$work/$1.toml" status
  rm -rf "${work:?}/$name" "$work/$name.log"
  bash tests/standin_config.sh rdo_amp "tests/cases/collapse_standin_$name.spice" "$config" || return 1
  signoff sim "$config" collapse --corner tt --samples 0 -j 1 --out "$work/$name" > "$work/$name.log" 2>&1
  status=$?
  echo "collapse test: $name ran, signoff sim exited with $status, log in $work/$name.log" >&2
  sed -n 's/^collapse tt[^:]*: //p' "$work/$name.log" | tr ',' '\n' | tr -d ' '
}

# Print one numeric figure of such a list, or nothing
figure() {
  awk -F= -v name="$2" '$1 == name && $2 ~ /^[-+0-9.eE]+$/ { print $2 }' <<< "$1"
}

# Compare a figure with its known value, within a tolerance
expect() {
  local name=$1 figure=$2 want=$3 tolerance=$4 got=$5
  echo "collapse test: $name $figure = ${got:-none}, expected $want"
  if [ -z "$got" ] || ! awk -v g="$got" -v w="$want" -v t="$tolerance" 'BEGIN { d = g - w; exit !(d <= t && d >= -t) }'; then
    echo "collapse test: miss, $name $figure"
    failures=$((failures + 1))
  fi
}

# Count a miss unless the run simulated the stand-in
check_netlist() {
  local name=$1 netlist
  netlist=$(find "$work/$name/spec/collapse" -name cells.spice 2>/dev/null | head -n 1)
  if [ -z "$netlist" ] || grep -vE '^\s*(\*|$)' "tests/cases/collapse_standin_$name.spice" | grep -qvxFf "$netlist"; then
    echo "collapse test: miss, the $name run did not simulate the stand-in"
    failures=$((failures + 1))
  fi
}

# Recovering outputs, tau 2 us, OUTP at VCM + 16 mV and OUTN at VCM + 8 mV
echo "collapse test: stand-in recover"
figures=$(run_collapse recover)
check_netlist recover
expect recover collapse_start_cm_mv 0 0.5 "$(figure "$figures" collapse_start_cm_mv)"
expect recover collapse_start_fold_mv 80 0.5 "$(figure "$figures" collapse_start_fold_mv)"
expect recover rest_cm_mv 12 0.05 "$(figure "$figures" rest_cm_mv)"
expect recover collapse_recover_us 6.96 0.2 "$(figure "$figures" collapse_recover_us)"
expect recover end_diff_v 0.008 0.0002 "$(figure "$figures" end_diff_v)"
expect recover collapse_cm_err_mv 12 0.2 "$(figure "$figures" collapse_cm_err_mv)"
expect recover collapse_cm_shift_mv 0 0.2 "$(figure "$figures" collapse_cm_shift_mv)"

# Outputs that stay at ground read VCM as their error
echo "collapse test: stand-in stuck"
figures=$(run_collapse stuck)
check_netlist stuck
expect stuck collapse_start_cm_mv 0 0.5 "$(figure "$figures" collapse_start_cm_mv)"
got=$(figure "$figures" collapse_cm_err_mv)
expect stuck collapse_cm_err_mv 800 5 "$got"
if [ -z "$got" ] || ! awk -v g="$got" 'BEGIN { exit !(g > 25) }'; then
  echo "collapse test: miss, stuck does not fail the 25 mV row"
  failures=$((failures + 1))
fi
if ! grep -q '^row collapse_cm, missed' "$work/stuck.log"; then
  echo "collapse test: miss, signoff did not fail the row on stuck"
  failures=$((failures + 1))
fi

# A start that was not collapsed must give no error figure and fail the row
for name in unlabelled held; do
  echo "collapse test: stand-in $name"
  figures=$(run_collapse "$name")
  check_netlist "$name"
  got=$(figure "$figures" collapse_cm_err_mv)
  echo "collapse test: $name collapse_cm_err_mv = ${got:-none}, expected none"
  if [ -n "$got" ]; then
    echo "collapse test: miss, $name printed collapse_cm_err_mv"
    failures=$((failures + 1))
  fi
  if ! grep -q '^row collapse_cm, not measured' "$work/$name.log"; then
    echo "collapse test: miss, signoff did not fail the row on $name"
    failures=$((failures + 1))
  fi
done

echo "collapse test failures = $failures"
[ "$failures" -eq 0 ]
