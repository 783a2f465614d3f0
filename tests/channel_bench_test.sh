#!/usr/bin/env bash
# Channel bench checks
set -uo pipefail

work=build/tests/channel
mkdir -p "$work"
failures=0

# Run the channel bench at tt on a stand-in amplifier
run_channel() {
  local name=$1 config="$work/$1.toml" status
  echo "channel test: running stand-in $name"
  rm -rf "${work:?}/$name" "$work/$name.log"
  bash tests/standin_config.sh rdo_amp "tests/cases/channel_standin_$name.spice" "$config" || return 1
  signoff sim "$config" channel --corner tt --samples 0 -j 1 --out "$work/$name" > "$work/$name.log" 2>&1
  status=$?
  echo "channel test: signoff sim exited with $status, log in $work/$name.log"
  grep '^channel tt' "$work/$name.log"
  return 0
}

# Print one figure of the bench's result line
figure() {
  sed -nE "s/^channel tt: (.*, )?$2=([-+0-9.eE]+)(,.*)?$/\2/p" "$work/$1.log"
}

# Count a miss unless every element line of the stand-in is in the netlist the bench read
check_netlist() {
  local name=$1 netlist
  netlist=$(find "$work/$name/spec/channel" -name cells.spice 2>/dev/null | head -n 1)
  if [ -z "$netlist" ] || grep -vE '^\s*(\*|$)' "tests/cases/channel_standin_$name.spice" | grep -qvxFf "$netlist"; then
    echo "channel test: MISS, the $name run did not simulate the stand-in"
    failures=$((failures + 1))
  fi
}

# Compare a figure with its known value
expect() {
  local name=$1 item=$2 want=$3 tolerance=$4 got
  got=$(figure "$name" "$item")
  if [ -n "$got" ] && [ -n "$want" ] && awk -v g="$got" -v w="$want" -v t="$tolerance" 'BEGIN { d = g - w; exit !(d <= t && d >= -t) }'; then
    echo "channel test: $name $item = $got, expected $want"
  else
    echo "channel test: MISS, $name gave $item = '$got', expected $want +/- $tolerance"
    failures=$((failures + 1))
  fi
}

# Print the DONE time for a clock burst of the deck, in us
# The ramp has ended before the burst, so DONE rises on its 13th edge, 120 us after the first.
done_after() {
  sed -nE "s/^$1 .* pulse\(0 \{vdd\} ([0-9.]+)m .*/\1/p" benches/channel.sp | awk '{ printf "%.3f", $1 * 1000 + 120 }'
}

restart_done=$(done_after vclkrestart)
mode_done=$(done_after vclkmode)
echo "channel test: DONE expected at $restart_done us, or at $mode_done us after a late ramp"

# Run the four stand-ins side by side, each with one thread
for name in lo18 lo22 late frozen; do
  run_channel "$name" > "$work/$name.out" 2>&1 &
done
wait
cat "$work"/{lo18,lo22,late,frozen}.out

# Trim codes 5 and 11, low mode 2 dB below and above high mode
# Start-up is set by the differential offset in lo18 and by the common mode in lo22.
check_netlist lo18
expect lo18 trim_code 5 0
expect lo18 trim_err_db 0.3 0.001
expect lo18 done_us "$restart_done" 1
expect lo18 startup_ms 0.886 0.01
expect lo18 tone_hi_db 20.3 0.02
expect lo18 tone_lo_db 18.3 0.02

check_netlist lo22
expect lo22 trim_code 11 0
expect lo22 trim_err_db 0.4 0.001
expect lo22 done_us "$restart_done" 1
expect lo22 startup_ms 0.644 0.01
expect lo22 tone_hi_db 19.6 0.02
expect lo22 tone_lo_db 21.6 0.02

# DONE after the tone has started voids both gains
check_netlist late
expect late done_us "$mode_done" 1
expect late tone_hi_db 999 0
expect late tone_lo_db 999 0

# Outputs that never move in the channel deck must give no figure
check_netlist frozen
if [ ! -f "$(find "$work/frozen/spec/channel" -name channel.log 2>/dev/null | head -n 1)" ]; then
  echo "channel test: MISS, the frozen run stopped before the channel deck"
  failures=$((failures + 1))
fi
for item in done_us startup_ms tone_hi_db tone_lo_db; do
  got=$(figure frozen "$item")
  if [ -n "$got" ]; then
    echo "channel test: MISS, the frozen stand-in printed $item = $got"
    failures=$((failures + 1))
  fi
done

echo "channel test failures = $failures"
[ "$failures" -eq 0 ]
