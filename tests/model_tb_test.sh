#!/usr/bin/env bash
# Model testbench checks
set -uo pipefail

work=build/tests/model
mkdir -p "$work"
sources="model/rdo_readout_model.sv model/rdo_spectrum_probe.sv model/rdo_readout_model_tb.sv"
# shellcheck disable=SC2086
iverilog -g2012 -I model -o "$work/model.vvp" $sources || exit 1
# shellcheck disable=SC2086
iverilog -g2012 -I model -P rdo_readout_model_tb.STEP_NS=50 -o "$work/noise.vvp" $sources || exit 1
failures=0

# Run the model and compare one figure with an expected value
expect() {
  local name=$1 key=$2 want=$3 tolerance=$4 args=$5 got
  echo "model test: $name"
  # shellcheck disable=SC2086
  got=$(vvp -n "$work/model.vvp" $args 2>&1 | awk -v k="$key" '$1 == k { print $3 }')
  if [ -z "$got" ] || ! awk -v g="$got" -v w="$want" -v t="$tolerance" 'BEGIN { d = g - w; exit !(d < t && d > -t) }'; then
    echo "model test: $name gave $key '${got}', expected $want"
    failures=$((failures + 1))
  fi
}

quiet="+noise_hi=0 +noise_lo=0 +flicker_hi=0 +flicker_lo=0"
base="+cx=0.5e-12 +cinj=50e-15 +g_pr=1e-15 +a0_hi=1e9 +a0_lo=1e9 +gbw_hi=1e9 +gbw_lo=1e9"

# Ideal amplifier, gain is Cs/Cf
expect "ideal, Cf 100 fF" model_gain_hi_db 20.000 0.01 "+cf=100e-15 $base $quiet"
expect "ideal, Cf 50 fF" model_gain_hi_db 26.021 0.01 "+cf=50e-15 $base $quiet"

# Finite open-loop gain, 1/(1 + 1/(beta A0)) with beta = 0.1/1.6
expect "A0 of 1000" model_gain_hi_db 19.862 0.01 "+cf=100e-15 +cx=0.5e-12 +cinj=50e-15 +g_pr=1e-15 +a0_hi=1e3 +a0_lo=1e3 +gbw_hi=1e9 +gbw_lo=1e9 $quiet"

# Input-referred noise of a near-ideal amplifier at the bench's 50 ns step
# The density is scaled by (Cs + Cf + Cx)/Cs. White 50 nV/rtHz over 9.7 kHz
# gives 7.879 uVrms, and a 1 kHz 1/f corner adds 1000 ln(10000/300) Hz of band
# to give 9.194 uVrms. One fixed-seed 100 ms record is judged within 0.5 dB.
# The GBW is 20 MHz, since 1 GHz is too fast a loop for a 50 ns step.
noisy="+cf=100e-15 +cx=0.5e-12 +cinj=50e-15 +g_pr=1e-15 +a0_hi=1e9 +a0_lo=1e9 +gbw_hi=20e6 +gbw_lo=20e6"
noisy="$noisy +noise_hi=50e-9 +noise_lo=50e-9 +flicker_hi=0 +flicker_lo=1000 +noise_ms=100"
echo "model test: noise, white and 1/f"
# shellcheck disable=SC2086
vvp -n "$work/noise.vvp" $noisy > "$work/noise.log" 2>&1
for entry in model_noise_hi_uv:7.879 model_noise_lo_uv:9.194; do
  key=${entry%%:*}
  want=${entry##*:}
  got=$(awk -v k="$key" '$1 == k { print $3 }' "$work/noise.log")
  if [ -z "$got" ] || ! awk -v g="$got" -v w="$want" 'BEGIN { d = 20 * log(g / w) / log(10); exit !(d < 0.5 && d > -0.5) }'; then
    echo "model test: $key gave '${got}' uVrms, expected $want uVrms"
    failures=$((failures + 1))
  fi
done

# A step too long for the loop must stop the run
echo "model test: step too long for the loop"
# shellcheck disable=SC2086
if vvp -n "$work/noise.vvp" +cf=100e-15 $base $quiet > "$work/unstable.log" 2>&1 || ! grep -q "too long for a loop" "$work/unstable.log"; then
  echo "model test: a 1 GHz loop at a 50 ns step was not refused"
  failures=$((failures + 1))
fi

# A missing parameter must stop the run
echo "model test: missing parameter"
if vvp -n "$work/model.vvp" +cf=100e-15 > "$work/missing.log" 2>&1 && grep -q model_gain "$work/missing.log"; then
  echo "model test: a run with missing parameters printed a gain"
  failures=$((failures + 1))
fi

echo "model test failures = $failures"
[ "$failures" -eq 0 ]
