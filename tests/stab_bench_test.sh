#!/usr/bin/env bash
# Loop stability bench checks
set -uo pipefail

work=build/tests/stab
mkdir -p "$work"
failures=0

# Run the stab bench at tt on a stand-in and list its figures as NAME=VALUE lines
run_stab() {
  local name=$1 config="$work/$1.toml"
  bash tests/standin_config.sh rdo_amp "tests/cases/stab_standin_$name.spice" "$config" || return 1
  signoff sim "$config" stab --corner tt --samples 0 -j 1 --out "$work/$name" > "$work/$name.log" 2>&1
  sed -n 's/^stab tt: //p' "$work/$name.log" | tr ',' '\n' | tr -d ' '
}

# Print one numeric figure of such a list, or nothing
figure() {
  awk -F= -v name="$2" '$1 == name && $2 ~ /^[-+0-9.eE]+$/ { print $2 }' <<< "$1"
}

# Compare a margin with its known value, to 0.2 degrees
expect() {
  local name=$1 figure=$2 want=$3 got=$4
  echo "stab test: $name $figure = ${got:-none}, expected $want"
  if [ -z "$got" ] || ! awk -v g="$got" -v w="$want" 'BEGIN { d = g - w; exit !(d < 0.2 && d > -0.2) }'; then
    echo "stab test: miss, $name $figure"
    failures=$((failures + 1))
  fi
}

# Known margins, the low mode worse in hi62 and the high mode worse in lo62
for entry in hi62:62.07:45.20:66.13:41.63 lo62:45.20:62.07:41.63:66.13; do
  IFS=: read -r name dm_hi dm_lo cm_hi cm_lo <<< "$entry"
  echo "stab test: stand-in $name"
  figures=$(run_stab "$name")
  expect "$name" pm_dm_hi_deg "$dm_hi" "$(figure "$figures" pm_dm_hi_deg)"
  expect "$name" pm_dm_lo_deg "$dm_lo" "$(figure "$figures" pm_dm_lo_deg)"
  expect "$name" pm_cm_hi_deg "$cm_hi" "$(figure "$figures" pm_cm_hi_deg)"
  expect "$name" pm_cm_lo_deg "$cm_lo" "$(figure "$figures" pm_cm_lo_deg)"
done

# Without segment B the loops can't be cut, so no margin may be printed
echo "stab test: stand-in oneseg"
figures=$(run_stab oneseg)
if ! grep -q '^stab tt: .*no output device found for XOTAB on OUTP, XOTAB on OUTN' "$work/oneseg.log"; then
  echo "stab test: miss, oneseg did not stop at the cut of segment B"
  failures=$((failures + 1))
fi
for name in pm_dm_hi_deg pm_dm_lo_deg pm_cm_hi_deg pm_cm_lo_deg; do
  got=$(figure "$figures" "$name")
  echo "stab test: oneseg $name = ${got:-none}, expected none"
  if [ -n "$got" ]; then
    echo "stab test: miss, oneseg printed $name"
    failures=$((failures + 1))
  fi
done

# A positive differential loop has no margin
echo "stab test: stand-in swapped"
figures=$(run_stab swapped)
if ! grep -q '^stab tt: .*no margin for pm_dm_hi_deg, pm_dm_lo_deg' "$work/swapped.log"; then
  echo "stab test: miss, swapped did not stop for want of both differential margins"
  failures=$((failures + 1))
fi
for name in pm_dm_hi_deg pm_dm_lo_deg; do
  got=$(figure "$figures" "$name")
  echo "stab test: swapped $name = ${got:-none}, expected none"
  if [ -n "$got" ]; then
    echo "stab test: miss, swapped printed $name"
    failures=$((failures + 1))
  fi
done

echo "stab test failures = $failures"
[ "$failures" -eq 0 ]
