#!/usr/bin/env bash
# THD bench checks
set -uo pipefail

work=build/tests/thd
mkdir -p "$work"
failures=0

# Run the thd bench on a stand-in and print its high-mode figure at 0 C
run_thd() {
  local name=$1
  bash tests/standin_config.sh rdo_amp "tests/cases/thd_standin_$name.spice" "$work/$name.toml" || return 1
  signoff sim "$work/$name.toml" thd --corner tt --samples 0 -j 2 --out "$work/$name" > "$work/$name.log" 2>&1
  sed -n 's/^thd tt temp=0: .*thd_hi_db=\([-0-9.e+]*\).*/\1/p' "$work/$name.log"
}

# Known third harmonics, 20 dB apart
for entry in m60:-60.026 m40:-40.257; do
  name=${entry%%:*}
  want=${entry##*:}
  echo "thd test: stand-in $name, expecting $want dB"
  got=$(run_thd "$name")
  if [ -z "$got" ] || ! awk -v g="$got" -v w="$want" 'BEGIN { d = g - w; exit !(d < 0.1 && d > -0.1) }'; then
    echo "thd test: stand-in $name gave '${got}' dB"
    failures=$((failures + 1))
  fi
done

# An amplifier whose outputs never move must give no figure
echo "thd test: dead stand-in"
got=$(run_thd dead)
if [ -n "$got" ]; then
  echo "thd test: the dead stand-in printed thd_hi_db = $got"
  failures=$((failures + 1))
fi

echo "thd test failures = $failures"
[ "$failures" -eq 0 ]
