#!/usr/bin/env bash
# Model testbench checks
set -uo pipefail

work=build/tests/model
mkdir -p "$work"
iverilog -g2012 -o "$work/model.vvp" model/rdo_readout_model.sv model/rdo_readout_model_tb.sv || exit 1
failures=0

# Run the model and compare its gains with an expected value
expect() {
  local name=$1 want=$2 args=$3 got
  echo "model test: $name"
  # shellcheck disable=SC2086
  got=$(vvp -n "$work/model.vvp" $args 2>&1 | awk '$1 == "model_gain_hi_db" { print $3 }')
  if [ -z "$got" ] || ! awk -v g="$got" -v w="$want" 'BEGIN { d = g - w; exit !(d < 0.01 && d > -0.01) }'; then
    echo "model test: $name gave '${got}' dB, expected $want dB"
    failures=$((failures + 1))
  fi
}

base="+cx=0.5e-12 +cinj=50e-15 +g_pr=1e-15 +a0_hi=1e9 +a0_lo=1e9 +gbw_hi=1e9 +gbw_lo=1e9"

# Ideal amplifier, gain is Cs/Cf
expect "ideal, Cf 100 fF" 20.000 "+cf=100e-15 $base"
expect "ideal, Cf 50 fF" 26.021 "+cf=50e-15 $base"

# Finite open-loop gain, 1/(1 + 1/(beta A0)) with beta = 0.1/1.6
expect "A0 of 1000" 19.862 "+cf=100e-15 +cx=0.5e-12 +cinj=50e-15 +g_pr=1e-15 +a0_hi=1e3 +a0_lo=1e3 +gbw_hi=1e9 +gbw_lo=1e9"

# A missing parameter must stop the run
echo "model test: missing parameter"
if vvp -n "$work/model.vvp" +cf=100e-15 > "$work/missing.log" 2>&1 && grep -q model_gain "$work/missing.log"; then
  echo "model test: a run with missing parameters printed a gain"
  failures=$((failures + 1))
fi

echo "model test failures = $failures"
[ "$failures" -eq 0 ]
