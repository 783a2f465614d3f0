#!/usr/bin/env bash
# Sequencer logic benches
set -u

script_dir=.
case $0 in */*) script_dir=${0%/*} ;; esac
root=$(cd "$script_dir/.." && pwd)
run_dir="$root/build/logic"
status=0

# Check the tools
for tool in iverilog vvp; do
  if ! command -v "$tool" > /dev/null; then
    echo "logic_bench: $tool not found on PATH" >&2
    exit 1
  fi
done

rm -rf "$run_dir"
mkdir -p "$run_dir"
cd "$run_dir" || exit 1

# Build and run one testbench, then print its figure
run_bench() {
  local top=$1 figure=$2
  local log="$run_dir/$top.log"

  echo "logic_bench: compiling $top"
  if ! iverilog -g2012 -o "$top.vvp" -s "$top" "$root/rtl/rdo_seq.sv" "$root/rtl/$top.sv" > "$top.compile.log" 2>&1; then
    head -n 20 "$top.compile.log" | sed 's/=/:/g' >&2
    echo "logic_bench: $top does not compile" >&2
    return 1
  fi

  echo "logic_bench: running $top"
  timeout 600 vvp -n "$top.vvp" > "$log" 2>&1
  local code=$?
  grep -E '^(test|FAIL)' "$log" | sed 's/=/:/g; s/^/  /'
  if [ "$code" -ne 0 ]; then
    echo "logic_bench: $top exited with $code, see $log" >&2
    return 1
  fi

  # Take exactly one result line, so a lost or doubled line fails
  local lines
  lines=$(grep -cE "^$figure = [0-9]+$" "$log")
  if [ "$lines" -ne 1 ]; then
    echo "logic_bench: $top printed $lines '$figure' lines, see $log" >&2
    return 1
  fi
  local value
  value=$(sed -nE "s/^$figure = ([0-9]+)$/\1/p" "$log")
  echo "$figure = $value"
}

run_bench rdo_seq_tb failures || status=1
run_bench rdo_seq_reset_tb reset_unknown || status=1

if [ "$status" -ne 0 ]; then
  echo "logic_bench: failed" >&2
fi
exit "$status"
