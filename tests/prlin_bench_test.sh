#!/usr/bin/env bash
# Pseudo-resistor swing bench checks
set -uo pipefail

work=build/tests/prlin
mkdir -p "$work"
failures=0

# Run the prlin bench at tt on a stand-in and list its figures as NAME=VALUE lines
run_prlin() {
  local name=$1 config="$work/$1.toml"
  bash tests/standin_config.sh rdo_amp "tests/cases/prlin_standin_$name.spice" "$config" || return 1
  signoff sim "$config" prlin --corner tt --samples 0 -j 1 --out "$work/$name" > "$work/$name.log" 2>&1
  sed -n 's/^prlin tt: //p' "$work/$name.log" | tr ',' '\n' | tr -d ' '
}

# Print one numeric figure of such a list, or nothing
figure() {
  awk -F= -v name="$2" '$1 == name && $2 ~ /^[-+0-9.eE]+$/ { print $2 }' <<< "$1"
}

# Compare a resistance with its known value, to 1 %
expect() {
  local name=$1 figure=$2 want=$3 got=$4
  echo "prlin test: $name $figure = ${got:-none}, expected $want"
  if [ -z "$got" ] || ! awk -v g="$got" -v w="$want" 'BEGIN { d = (g - w) / w; exit !(d < 0.01 && d > -0.01) }'; then
    echo "prlin test: miss, $name $figure"
    failures=$((failures + 1))
  fi
}

# Known curves, the least on INP at +0.2 V for p12 and on INN at -0.2 V for n08
for entry in p12:1.2:2.4:6 n08:0.8:1.6:12; do
  IFS=: read -r name least chord rest <<< "$entry"
  echo "prlin test: stand-in $name"
  figures=$(run_prlin "$name")
  expect "$name" r_min_tohm "$least" "$(figure "$figures" r_min_tohm)"
  expect "$name" r_inc_min_tohm "$least" "$(figure "$figures" r_inc_min_tohm)"
  expect "$name" r_chord_min_tohm "$chord" "$(figure "$figures" r_chord_min_tohm)"
  expect "$name" r_rest_tohm "$rest" "$(figure "$figures" r_rest_tohm)"
done

# Paths to the wrong outputs must not meet pr_swing
echo "prlin test: stand-in swapped"
figures=$(run_prlin swapped)
got=$(figure "$figures" r_min_tohm)
echo "prlin test: swapped r_min_tohm = ${got:-none}, expected none or under 1"
if ! grep -q '^prlin tt: ' "$work/swapped.log"; then
  echo "prlin test: miss, swapped gave no result line"
  failures=$((failures + 1))
elif [ -n "$got" ] && awk -v g="$got" 'BEGIN { exit !(g >= 1) }'; then
  echo "prlin test: miss, swapped gave r_min_tohm = $got"
  failures=$((failures + 1))
fi

echo "prlin test failures = $failures"
[ "$failures" -eq 0 ]
