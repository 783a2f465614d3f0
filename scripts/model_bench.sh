#!/usr/bin/env bash
# Model agreement bench
set -euo pipefail

root=$(pwd)
run=${SIGNOFF_DIR:?SIGNOFF_DIR is not set}
for tool in ngspice iverilog vvp awk; do
  command -v "$tool" >/dev/null || { echo "model: $tool is missing" >&2; exit 1; }
done
for file in "${SIGNOFF_HEADER:?}" "${SIGNOFF_NETLIST:?}" model/rdo_amp_params.spice; do
  [ -f "$file" ] || { echo "model: $file is missing" >&2; exit 1; }
done

# Run the block simulations
echo "model: block runs at ${SIGNOFF_CORNER:-?}" >&2
deck="$run/params.sp"
{
  echo "* Readout model parameters"
  echo ".include $SIGNOFF_HEADER"
  echo ".include $SIGNOFF_NETLIST"
  cat model/rdo_amp_params.spice
  echo ".end"
} > "$deck"
(cd "$run" && ngspice -b params.sp > params.log 2>&1) || { echo "model: ngspice failed, see params.log" >&2; exit 1; }
if grep -qiE '^error|fatal|singular' "$run/params.log"; then
  echo "model: the block runs reported an error, see params.log" >&2
  exit 1
fi

# Read one figure of the block runs
pick() {
  local value
  value=$(awk -v key="$1" '$1 == key && $2 == "=" && NF == 3 { print $3 }' "$run/params.log" | tail -n 1)
  if ! awk -v v="$value" 'BEGIN { exit !(v ~ /^[-+]?[0-9.]+([eE][-+]?[0-9]+)?$/) }'; then
    echo "model: no figure $1 in the block runs" >&2
    exit 1
  fi
  echo "$value"
}

cf=$(pick cf)
if ! awk -v v="$cf" 'BEGIN { exit !(v > 0) }'; then
  echo "model: the feedback capacitance of the block runs is $cf F, not positive" >&2
  exit 1
fi
cinj=$(pick cinj)
gain_hi=$(pick gain_hi_db)
gain_lo=$(pick gain_lo_db)
noise_hi=$(pick noise_hi_uv)
noise_lo=$(pick noise_lo_uv)
args="+cf=$cf +cinj=$cinj"

# Read each parameter into its own variable, so a missing one stops the bench
for name in vstep cx_hi g_pr_hi a0_hi a0_lo gbw_hi gbw_lo noise_hi noise_lo flicker_hi flicker_lo fit_hi_db fit_lo_db; do
  value=$(pick "$name")
  declare "block_$name=$value"
done
args="$args +vstep=$block_vstep +cx=$block_cx_hi +g_pr=$block_g_pr_hi"
args="$args +a0_hi=$block_a0_hi +a0_lo=$block_a0_lo +gbw_hi=$block_gbw_hi +gbw_lo=$block_gbw_lo"
args="$args +noise_hi=$block_noise_hi +noise_lo=$block_noise_lo +flicker_hi=$block_flicker_hi +flicker_lo=$block_flicker_lo"

# Keep the parameters for the model records
echo "$args" > "$run/model.args"

# Run the model, gains at its 2 ns step
echo "model: real-number model in Icarus" >&2
sources="model/rdo_readout_model.sv model/rdo_spectrum_probe.sv model/rdo_readout_model_tb.sv"
# shellcheck disable=SC2086
iverilog -g2012 -I model -o "$run/model.vvp" $sources
# shellcheck disable=SC2086
vvp -n "$run/model.vvp" $args +noise_ms=0 > "$run/model.log" 2>&1 || { echo "model: the model run failed, see model.log" >&2; exit 1; }
model_hi=$(awk '$1 == "model_gain_hi_db" && $2 == "=" { print $3 }' "$run/model.log")
model_lo=$(awk '$1 == "model_gain_lo_db" && $2 == "=" { print $3 }' "$run/model.log")
[ -n "$model_hi" ] && [ -n "$model_lo" ] || { echo "model: no gain from the model" >&2; exit 1; }

# Run the model's noise at a 50 ns step
# The noise gain below 10 kHz does not depend on the step, and 2 ns would take
# 25 times as long for the 100 ms records.
echo "model: model noise in Icarus" >&2
# shellcheck disable=SC2086
iverilog -g2012 -I model -P rdo_readout_model_tb.STEP_NS=50 -o "$run/noise.vvp" $sources
# shellcheck disable=SC2086
vvp -n "$run/noise.vvp" $args +noise_ms=100 > "$run/noise.log" 2>&1 || { echo "model: the model's noise run failed, see noise.log" >&2; exit 1; }
model_noise_hi=$(awk '$1 == "model_noise_hi_uv" && $2 == "=" { print $3 }' "$run/noise.log")
model_noise_lo=$(awk '$1 == "model_noise_lo_uv" && $2 == "=" { print $3 }' "$run/noise.log")

# Compare with the transistors
awk -v th="$gain_hi" -v tl="$gain_lo" -v mh="$model_hi" -v ml="$model_lo" 'BEGIN {
  eh = mh - th; if (eh < 0) eh = -eh
  el = ml - tl; if (el < 0) el = -el
  printf "gain_hi_db = %.4f\ngain_lo_db = %.4f\n", th, tl
  printf "model_gain_hi_db = %.4f\nmodel_gain_lo_db = %.4f\n", mh, ml
  printf "gain_err_db = %.4f\n", (eh > el ? eh : el)
}'

# Compare the noise over 300 Hz to 10 kHz, input-referred
[ -n "$model_noise_hi" ] && [ -n "$model_noise_lo" ] || { echo "model: no noise from the model" >&2; exit 1; }
awk -v th="$noise_hi" -v tl="$noise_lo" -v mh="$model_noise_hi" -v ml="$model_noise_lo" 'BEGIN {
  if (th <= 0 || tl <= 0 || mh <= 0 || ml <= 0) { print "model: a noise figure is not positive" > "/dev/stderr"; exit 1 }
  eh = 20 * log(mh / th) / log(10)
  el = 20 * log(ml / tl) / log(10)
  printf "noise_hi_uv = %.4f\nnoise_lo_uv = %.4f\n", th, tl
  printf "model_noise_hi_uv = %.4f\nmodel_noise_lo_uv = %.4f\n", mh, ml
  printf "noise_hi_err_db = %.4f\nnoise_lo_err_db = %.4f\n", eh, el
}'
awk -v nh="$block_noise_hi" -v nl="$block_noise_lo" -v fh="$block_flicker_hi" -v fl="$block_flicker_lo" \
  -v eh="$block_fit_hi_db" -v el="$block_fit_lo_db" 'BEGIN {
  printf "white_hi_nv = %.3f\nwhite_lo_nv = %.3f\n", nh * 1e9, nl * 1e9
  printf "flicker_hi_hz = %.1f\nflicker_lo_hz = %.1f\n", fh, fl
  printf "fit_hi_db = %.3f\nfit_lo_db = %.3f\n", eh, el
}'
