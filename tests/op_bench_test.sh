#!/usr/bin/env bash
# Operating point bench checks
set -uo pipefail

work=build/tests/op
mkdir -p "$work"
failures=0

# Run the op bench at tt and 27 C on a stand-in and list its figures as NAME=VALUE lines
run_op() {
  local name=$1 config="$work/$1.toml"
  bash tests/standin_config.sh rdo_amp "tests/cases/op_standin_$name.spice" "$config" || return 1
  signoff sim "$config" op --corner tt --at temp=27 --samples 0 -j 1 --out "$work/$name" > "$work/$name.log" 2>&1
  sed -n 's/^op tt[^:]*: //p' "$work/$name.log" | tr ',' '\n' | tr -d ' '
}

# Print one numeric figure of such a list, or nothing
figure() {
  awk -F= -v name="$2" '$1 == name && $2 ~ /^[-+0-9.eE]+$/ { print $2 }' <<< "$1"
}

# Compare a figure with its known value, within a tolerance
expect() {
  local name=$1 figure=$2 want=$3 tolerance=$4 got=$5
  echo "op test: $name $figure = ${got:-none}, expected $want"
  if [ -z "$got" ] || ! awk -v g="$got" -v w="$want" -v t="$tolerance" 'BEGIN { d = g - w; exit !(d < t && d > -t) }'; then
    echo "op test: miss, $name $figure"
    failures=$((failures + 1))
  fi
}

# Known levels, the worst on INP in high mode for p30 and on INN in low mode for n42
for entry in p30:30:2:4 n42:42:6:3; do
  IFS=: read -r name dev r_hi r_lo <<< "$entry"
  echo "op test: stand-in $name"
  figures=$(run_op "$name")
  expect "$name" input_dev_mv "$dev" 0.05 "$(figure "$figures" input_dev_mv)"
  expect "$name" r_pseudo_tohm "$r_hi" 0.01 "$(figure "$figures" r_pseudo_tohm)"
  expect "$name" r_pseudo_lo_tohm "$r_lo" 0.01 "$(figure "$figures" r_pseudo_lo_tohm)"
done

# Outputs that never move give no pseudo-resistance
echo "op test: stand-in dead"
figures=$(run_op dead)
if [ -z "$(figure "$figures" input_dev_mv)" ]; then
  echo "op test: miss, dead did not run to the end"
  failures=$((failures + 1))
fi
for name in r_pseudo_tohm r_pseudo_lo_tohm; do
  got=$(figure "$figures" "$name")
  echo "op test: dead $name = ${got:-none}, expected none"
  if [ -n "$got" ]; then
    echo "op test: miss, dead printed $name"
    failures=$((failures + 1))
  fi
done

echo "op test failures = $failures"
[ "$failures" -eq 0 ]
