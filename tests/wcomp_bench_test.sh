#!/usr/bin/env bash
# Comparator bench checks
set -uo pipefail

work=build/tests/wcomp
mkdir -p "$work"
failures=0

# Run the wcomp bench at tt on a stand-in and print both trip errors
run_wcomp() {
  local name=$1 config="$work/$1.toml"
  bash tests/standin_config.sh rdo_wcomp "tests/cases/wcomp_standin_$name.spice" "$config" || return 1
  signoff sim "$config" wcomp --corner tt --samples 0 -j 1 --out "$work/$name" > "$work/$name.log" 2>&1
  sed -n 's/^wcomp tt vdd=1.5: .*trip_lo_err_mv=\([-0-9.e+]*\).*trip_hi_err_mv=\([-0-9.e+]*\).*/\1 \2/p' "$work/$name.log"
}

# Known offsets of either sign
for entry in p12:12 m8:8; do
  name=${entry%%:*}
  want=${entry##*:}
  echo "wcomp test: stand-in $name, expecting $want mV on both edges"
  read -r lo hi <<< "$(run_wcomp "$name")"
  for got in "${lo:-}" "${hi:-}"; do
    if [ -z "$got" ] || ! awk -v g="$got" -v w="$want" 'BEGIN { d = g - w; exit !(d < 1 && d > -1) }'; then
      echo "wcomp test: stand-in $name gave '${got}' mV"
      failures=$((failures + 1))
    fi
  done
done

# Swapped inputs never trip on the right side, so no error under 10 mV may be printed
echo "wcomp test: swapped stand-in"
read -r lo hi <<< "$(run_wcomp swapped)"
for got in "${lo:-}" "${hi:-}"; do
  if [ -n "$got" ] && awk -v g="$got" 'BEGIN { exit !(g <= 10) }'; then
    echo "wcomp test: the swapped stand-in gave $got mV"
    failures=$((failures + 1))
  fi
done

echo "wcomp test failures = $failures"
[ "$failures" -eq 0 ]
