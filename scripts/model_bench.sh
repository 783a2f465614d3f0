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
args="+cf=$cf +cinj=$cinj +cx=$(pick cx_hi) +g_pr=$(pick g_pr_hi)"
args="$args +a0_hi=$(pick a0_hi) +a0_lo=$(pick a0_lo) +gbw_hi=$(pick gbw_hi) +gbw_lo=$(pick gbw_lo)"

# Run the model
echo "model: real-number model in Icarus" >&2
iverilog -g2012 -o "$run/model.vvp" model/rdo_readout_model.sv model/rdo_readout_model_tb.sv
# shellcheck disable=SC2086
vvp -n "$run/model.vvp" $args > "$run/model.log" 2>&1 || { echo "model: the model run failed, see model.log" >&2; exit 1; }
model_hi=$(awk '$1 == "model_gain_hi_db" && $2 == "=" { print $3 }' "$run/model.log")
model_lo=$(awk '$1 == "model_gain_lo_db" && $2 == "=" { print $3 }' "$run/model.log")
[ -n "$model_hi" ] && [ -n "$model_lo" ] || { echo "model: no gain from the model" >&2; exit 1; }

# Compare with the transistors
awk -v th="$gain_hi" -v tl="$gain_lo" -v mh="$model_hi" -v ml="$model_lo" 'BEGIN {
  eh = mh - th; if (eh < 0) eh = -eh
  el = ml - tl; if (el < 0) el = -el
  printf "gain_hi_db = %.4f\ngain_lo_db = %.4f\n", th, tl
  printf "model_gain_hi_db = %.4f\nmodel_gain_lo_db = %.4f\n", mh, ml
  printf "gain_err_db = %.4f\n", (eh > el ? eh : el)
}'
