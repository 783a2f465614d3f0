#!/usr/bin/env bash
# Self-test window bench checks
set -uo pipefail

work=build/tests/stwindow
mkdir -p "$work"
failures=0

# Run the stwindow bench at tt on a stand-in amplifier, and a stand-in string if given
# The string's stand-ins run with an ideal amplifier, because the extracted core takes
# about three times as long over the five transients.
run_stwindow() {
  local name=$1 amplifier=$2 string=${3:-} config="$work/$1.toml" status
  echo "stwindow test: running stand-in $name"
  rm -rf "${work:?}/$name" "$work/$name.log"
  bash tests/standin_config.sh rdo_amp "$amplifier" "$config" || return 1
  if [ -n "$string" ]; then
    sed -i "/^name = \"rdo_refdiv\"\$/a schematic = \"$string\"" "$config"
    grep -q "^schematic = \"$string\"" "$config" || return 1
  fi
  signoff sim "$config" stwindow --corner tt --samples 0 -j 1 --out "$work/$name" > "$work/$name.log" 2>&1
  status=$?
  echo "stwindow test: signoff sim exited with $status, log in $work/$name.log"
  grep '^stwindow tt' "$work/$name.log"
  return 0
}

# Run the stwindow bench on a copy of the project whose deck carries a planted bug
# The amplifier is the ideal stand-in, and the copy holds what the bench reads.
run_planted() {
  local name=$1 patch=$2 copy="$work/$1.root" status
  echo "stwindow test: running planted bug $name"
  rm -rf "${copy:?}" "$work/$name.log"
  mkdir -p "$copy/build"
  cp -r benches ip scripts signoff tests "$copy/" && cp -r build/rtl "$copy/build/" || return 1
  if ! (cd "$copy" && patch -p1 -s < "$patch" && bash tests/standin_config.sh rdo_amp "$ideal" "$name.toml"); then
    echo "stwindow test: the $name copy could not be set up"
    return 1
  fi
  (cd "$copy" && signoff sim "$name.toml" stwindow --corner tt --samples 0 -j 1 --out run) > "$work/$name.log" 2>&1
  status=$?
  echo "stwindow test: signoff sim exited with $status, log in $work/$name.log"
  grep '^stwindow tt' "$work/$name.log"
  return 0
}

# Start a job once fewer than TEST_JOBS are running
# Set TEST_JOBS lower on a machine that other simulations share.
TEST_JOBS=${TEST_JOBS:-6}
start() {
  while [ "$(jobs -rp | wc -l)" -ge "$TEST_JOBS" ]; do
    wait -n
  done
  "$@" &
}

# Print one figure of the bench's result line
figure() {
  sed -nE "s/^stwindow tt: (.*, )?$2=([-+0-9.eE]+)(,.*)?$/\2/p" "$work/$1.log"
}

# Count a miss unless every element line of the stand-in is in the netlist the bench read
check_netlist() {
  local name=$1 standin netlist
  shift
  netlist=$(find "$work/$name/spec/stwindow" -name cells.spice 2>/dev/null | head -n 1)
  for standin in "$@"; do
    if [ -z "$netlist" ] || grep -vE '^\s*(\*|$)' "$standin" | grep -qvxFf "$netlist"; then
      echo "stwindow test: MISS, the $name run did not simulate $standin"
      failures=$((failures + 1))
    fi
  done
}

# Compare a value with its known one
check() {
  local label=$1 got=$2 want=$3 tolerance=$4
  if [ -n "$got" ] && awk -v g="$got" -v w="$want" -v t="$tolerance" 'BEGIN { d = g - w; exit !(d <= t && d >= -t) }'; then
    echo "stwindow test: $label = $got, expected $want"
  else
    echo "stwindow test: MISS, $label = '$got', expected $want +/- $tolerance"
    failures=$((failures + 1))
  fi
}

expect() {
  check "$1 $2" "$(figure "$1" "$2")" "$3" "$4"
}

# Print the ratio of two step figures in dB
ratio_db() {
  local first second
  first=$(figure "$1" "$2")
  second=$(figure "$1" "$3")
  [ -n "$first" ] && [ -n "$second" ] || return 0
  awk -v a="$first" -v b="$second" 'BEGIN { if (a > 0 && b > 0) printf "%.4f", 20 * log(a / b) / log(10) }'
}

# Run the stand-ins and the planted bugs side by side, each with one thread
ideal=tests/cases/stwindow_standin_ideal.spice
start run_stwindow steps tests/cases/stwindow_standin_steps.spice > "$work/steps.out" 2>&1
start run_stwindow high "$ideal" tests/cases/stwindow_standin_high.spice > "$work/high.out" 2>&1
start run_stwindow low "$ideal" tests/cases/stwindow_standin_low.spice > "$work/low.out" 2>&1
start run_stwindow frozen tests/cases/channel_standin_frozen.spice > "$work/frozen.out" 2>&1
for name in missing garbled; do
  start run_planted "judged_$name" "$PWD/tests/cases/stwindow_judged_$name.patch" > "$work/judged_$name.out" 2>&1
done
wait
cat "$work"/{steps,high,low,frozen,judged_missing,judged_garbled}.out

# Amplifier with unequal gains for each mode and polarity
standin=tests/cases/stwindow_standin_steps.spice
check_netlist steps "$standin"
expect steps gain_mid_db 20.3 0.001
expect steps gain_mid_lo_db 19.7 0.001

# The string's injected step is 400 mV
expect steps step_hi_pos_mv 421.3 2
expect steps step_hi_neg_mv 407.0 2
expect steps step_lo_pos_mv 379.8 2
expect steps step_lo_neg_mv 393.2 2
check "steps high positive over high negative, dB" "$(ratio_db steps step_hi_pos_mv step_hi_neg_mv)" 0.3 0.02
check "steps low positive over low negative, dB" "$(ratio_db steps step_lo_pos_mv step_lo_neg_mv)" -0.3 0.02
check "steps high negative over low negative, dB" "$(ratio_db steps step_hi_neg_mv step_lo_neg_mv)" 0.3 0.02
expect steps nominal_pass 1 0
for k in 1 2 3 4; do
  expect steps "up_db$k" 3 0.05
  expect steps "down_db$k" -3 0.05
done
expect steps catch_high 1 0
expect steps catch_low 1 0

# Windows that reach 4 dB out on one side only
standin=tests/cases/stwindow_standin_high.spice
check_netlist high "$ideal" "$standin"
expect high step_hi_pos_mv 400 2
expect high nominal_pass 1 0
expect high catch_high 0 0
expect high catch_low 1 0

standin=tests/cases/stwindow_standin_low.spice
check_netlist low "$ideal" "$standin"
expect low step_hi_pos_mv 400 2
expect low nominal_pass 1 0
expect low catch_high 1 0
expect low catch_low 0 0

# Outputs that never move in the stwindow decks must give no catch
standin=tests/cases/channel_standin_frozen.spice
check_netlist frozen "$standin"
if [ ! -f "$(find "$work/frozen/spec/stwindow" -name nominal.log 2>/dev/null | head -n 1)" ]; then
  echo "stwindow test: MISS, the frozen run stopped before the nominal deck"
  failures=$((failures + 1))
fi
for item in catch_high catch_low; do
  got=$(figure frozen "$item")
  if [ -n "$got" ]; then
    echo "stwindow test: MISS, the frozen stand-in printed $item = $got"
    failures=$((failures + 1))
  fi
done

# A judged bit that is missing or not 0 or 1 must fail the bench, not read as no catch
for entry in "missing:printed 0 'judged_lo1' lines" "garbled:printed judged_hi2 = 2, which is not 0 or 1"; do
  name=judged_${entry%%:*}
  reason=${entry#*:}
  for item in catch_high catch_low; do
    got=$(figure "$name" "$item")
    if [ -n "$got" ]; then
      echo "stwindow test: MISS, the $name copy printed $item = $got"
      failures=$((failures + 1))
    fi
  done
  if grep -rqF -- "$reason" "$work/$name.root/run/spec/stwindow" 2>/dev/null; then
    echo "stwindow test: $name failed the bench, as it must ($reason)"
  else
    echo "stwindow test: MISS, the $name copy did not fail the bench with '$reason'"
    failures=$((failures + 1))
  fi
done

echo "stwindow test failures = $failures"
[ "$failures" -eq 0 ]
