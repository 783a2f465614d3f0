#!/usr/bin/env bash
# Whole-channel command benches
set -u

root=$(pwd)
bench=${1:-}
run_dir=${SIGNOFF_DIR:-}

fail() {
  echo "channel_bench: $*" >&2
  exit 1
}

# Check the environment
[ -n "$run_dir" ] || fail "SIGNOFF_DIR is not set"
[ -n "${PDK_ROOT:-}" ] || fail "PDK_ROOT is not set"
for file in "${SIGNOFF_HEADER:-}" "${SIGNOFF_NETLIST:-}" ip/readout.spice benches/readout_fixture.spice build/rtl/rdo_seq.vvp; do
  [ -f "$file" ] || fail "missing file '$file'"
done
command -v ngspice > /dev/null || fail "ngspice not found on PATH"
case $root in *[A-Z]*) fail "the project path '$root' holds capitals, which d_cosim cannot load" ;; esac

# Take the top level alone, since the leaf cells come from the netlist
sed -n '/^\.subckt readout /,/^\.ends/p' ip/readout.spice | sed "s|\$ROOT|$root|g" > "$run_dir/readout_top.spice"
grep -q '^\.ends' "$run_dir/readout_top.spice" || fail "no readout subcircuit in ip/readout.spice"

# Write the kit path into the fixture copy, so that the run folder's decks name it
sed -e 's|^\.include \.\./ip/readout\.spice|.include readout_top.spice|' -e "s|\$PDK_ROOT|$PDK_ROOT|g" \
  benches/readout_fixture.spice > "$run_dir/readout_fixture.spice"
grep -q '^\.include readout_top\.spice' "$run_dir/readout_fixture.spice" || fail "the fixture does not include the top level"

# Copy the clock restart that some decks include
cp benches/restart_clock.spice "$run_dir/" || fail "cannot copy benches/restart_clock.spice"

# Build a run deck from a deck body and extra lines on stdin
make_deck() {
  local source=$1 name=$2
  {
    head -n 1 "$source"
    echo ".include $SIGNOFF_HEADER"
    echo ".include $SIGNOFF_NETLIST"
    cat
    tail -n +2 "$source"
  } > "$run_dir/$name.sp"
}

# Run one deck and fail on any simulator or measurement error
run_deck() {
  local name=$1
  echo "channel_bench: running $name at ${SIGNOFF_CORNER:-?}" >&2
  local start=$SECONDS
  (cd "$run_dir" && ngspice -b "$name.sp" > "$name.log" 2>&1) || fail "ngspice exited with an error in $name, see $run_dir/$name.log"
  echo "channel_bench: $name took $((SECONDS - start)) s" >&2
  local pattern='^ *error|error:|failed!|can not be reused|mismatched'
  if grep -Eiq "$pattern" "$run_dir/$name.log"; then
    grep -Ei "$pattern" "$run_dir/$name.log" | head -n 5 | sed 's/=/:/g' >&2
    fail "$name reported an error, see $run_dir/$name.log"
  fi
}

# Read exactly one numeric figure from a run log
figure() {
  local name=$1 figure=$2 values count
  values=$(sed -nE "s/^$figure = ([-+0-9.eE]+)\s*$/\1/p" "$run_dir/$name.log")
  count=$(printf '%s' "$values" | grep -c .)
  [ "$count" -eq 1 ] || fail "$name printed $count '$figure' lines"
  printf '%s\n' "$values"
}

# Search the trim code, then run the channel with it
run_channel() {
  make_deck scripts/channel_trim.sp trim < /dev/null
  run_deck trim
  local code err
  code=$(figure trim trim_code) || exit 1
  err=$(figure trim trim_err_db) || exit 1
  code=${code%%.*}
  [ "$code" -ge 0 ] && [ "$code" -le 15 ] || fail "trim code '$code' out of range"

  printf '.param code0=%d code1=%d code2=%d code3=%d\n' \
    $((code & 1)) $((code >> 1 & 1)) $((code >> 2 & 1)) $((code >> 3 & 1)) \
    | make_deck benches/channel.sp channel
  run_deck channel

  echo "trim_code = $code"
  echo "trim_err_db = $err"
  local item value
  for item in done_us startup_ms tone_hi_db tone_lo_db; do
    value=$(figure channel $item) || exit 1
    echo "$item = $value"
  done
}

# Print a float expression
calc() {
  awk "BEGIN { printf \"%.6g\", $1 }"
}

# Read one flag from a run log, which must be exactly 0 or 1
flag() {
  local value
  value=$(figure "$1" "$2") || exit 1
  [ "$(calc "($value == 0 || $value == 1)")" = 1 ] || fail "$1 printed $2 = $value, which is not 0 or 1"
  calc "$value"
}

# Run the self-test with sensor steps that scale each output step by a gain
# in dB, and print the catch flag of that direction
# The first run sizes the sensor steps from the mid-code gain at 1 kHz. A second
# run rescales each step by the output change that the first one gave, because
# the step response and the .ac gain differ by a few tenths of a dB.
run_moved() {
  local name=$1 moved_db=$2 bits=$3
  local shifts k value target added
  local -a shift
  for k in 1 2 3 4; do
    shift[$k]=$(calc "(10^($moved_db/20) - 1) * ${nominal[$k]} * 1e-3 / ${gain[$k]}")
  done

  local pass
  for pass in first final; do
    shifts=""
    for k in 1 2 3 4; do
      shifts="$shifts shift$k=${shift[$k]}"
    done
    echo ".param$shifts" | make_deck benches/stwindow.sp "${name}_$pass"
    run_deck "${name}_$pass"
    [ "$pass" = final ] && break

    # Rescale each sensor step by the output change it gave
    for k in 1 2 3 4; do
      value=$(figure "${name}_$pass" "out${k}_mv") || exit 1
      target=$(calc "(10^($moved_db/20) - 1) * ${nominal[$k]}")
      added=$(calc "$value - (${nominal[$k]})")
      [ "$(calc "($added * $target > 0)")" = 1 ] || fail "$name step $k moved the wrong way"
      shift[$k]=$(calc "${shift[$k]} * $target / $added")
    done
  done
  name=${name}_final

  local caught judged moved low high
  caught=$(flag "$name" fail_latched) || exit 1
  for k in 1 2 3 4; do
    value=$(figure "$name" "out${k}_mv") || exit 1
    moved=$(calc "20 * log(($value) / (${nominal[$k]})) / log(10)")
    echo "${1}_db$k = $moved"

    # Count the catch only where the step really moved by about 3 dB
    [ "$(calc "($moved - $moved_db < 0.5 && $moved - $moved_db > -0.5)")" = 1 ] || caught=0
    low=$(flag "$name" "judged_lo$k") || exit 1
    high=$(flag "$name" "judged_hi$k") || exit 1
    judged="$low $high"
    echo "channel_bench: $name step $k moved to $value mV, judged bits $judged" >&2
    [ "$judged" = "$bits" ] || caught=0
  done
  [ "$nominal_pass" = 1 ] || caught=0
  echo "$caught"
}

# Move the self-test step 3 dB either way from the sensor source
run_stwindow() {
  make_deck scripts/channel_trim.sp trim < /dev/null
  run_deck trim
  local gain_hi gain_lo
  gain_hi=$(figure trim gain_mid_db) || exit 1
  gain_lo=$(figure trim gain_mid_lo_db) || exit 1
  gain=([1]=$(calc "10^($gain_hi/20)") [2]=$(calc "10^($gain_hi/20)") [3]=$(calc "10^($gain_lo/20)") [4]=$(calc "10^($gain_lo/20)"))
  echo "gain_mid_db = $gain_hi"
  echo "gain_mid_lo_db = $gain_lo"

  # Measure the nominal steps and check the documented timing
  echo ".param shift1=0 shift2=0 shift3=0 shift4=0" | make_deck benches/stwindow.sp nominal
  run_deck nominal
  local k flip
  nominal=()
  for k in 1 2 3 4; do
    nominal[$k]=$(figure nominal "out${k}_mv") || exit 1
  done
  echo "step_hi_pos_mv = ${nominal[1]#-}"
  echo "step_hi_neg_mv = ${nominal[2]#-}"
  echo "step_lo_pos_mv = ${nominal[3]#-}"
  echo "step_lo_neg_mv = ${nominal[4]#-}"
  flip=$(figure nominal flip_error_us) || exit 1
  [ "$(calc "($flip < 1 && $flip > -1)")" = 1 ] || fail "the first flip is $flip us off the documented edge"
  nominal_pass=$(flag nominal pass) || exit 1
  echo "nominal_pass = $nominal_pass"

  local catch_high catch_low
  catch_high=$(run_moved up 3 "1 0") || exit 1
  catch_low=$(run_moved down -3 "0 1") || exit 1
  printf '%s\n' "$catch_high" | sed '$d'
  printf '%s\n' "$catch_low" | sed '$d'
  echo "catch_high = $(printf '%s\n' "$catch_high" | tail -n 1)"
  echo "catch_low = $(printf '%s\n' "$catch_low" | tail -n 1)"
}

# Power up with a tone playing, at four phases of the tone at the release
# The tone is 1 kHz unless the run sets parameter tone_freq in hertz.
# Only the first run goes on past DONE, because the settled tone does not depend
# on the phase. Each run is its own ngspice process, since d_cosim runs once.
run_startsound() {
  local k phase name tone sound gain worst_sound=0 worst_gain=0 done_tone
  local freq=${SIGNOFF_TONE_FREQ:-1000}
  for k in 0 1 2 3; do
    phase=$(calc "41.4 + 90 * $k")
    name=startsound$k
    if [ "$k" -eq 0 ]; then
      echo ".param tone_freq=$freq tone_phase=$phase tstop=90m" | make_deck benches/startsound.sp "$name"
    else
      echo ".param tone_freq=$freq tone_phase=$phase tstop=3m" | make_deck benches/startsound.sp "$name"
    fi
    run_deck "$name"
    if [ "$k" -eq 0 ]; then
      local item value
      for item in done_us done_sound_mv done_tone_mv; do
        value=$(figure "$name" $item) || exit 1
        echo "$item = $value"
      done
      done_tone=$(figure "$name" done_tone_mv) || exit 1
    fi
    tone=$(figure "$name" tone_mv) || exit 1
    sound=$(figure "$name" sound_mv) || exit 1

    # Fail on a dead output, whose gain would read as no figure and leave 0 dB
    [ "$(calc "($tone > 0 && $done_tone > 0)")" = 1 ] || fail "$name printed tone_mv = $tone against done_tone_mv = $done_tone"
    gain=$(calc "20 * log($tone / $done_tone) / log(10)")
    phase=$(figure "$name" phase_at_release_deg) || exit 1
    echo "channel_bench: phase $phase deg at the release, tone $tone mV, offset $sound mV, gain $gain dB" >&2
    echo "sound${k}_mv = $sound"
    echo "gain${k}_db = $gain"
    [ "$(calc "($sound > $worst_sound)")" = 1 ] && worst_sound=$sound
    [ "$(calc "($gain * $gain > $worst_gain * $worst_gain)")" = 1 ] && worst_gain=$gain
  done
  echo "startup_sound_mv = $worst_sound"
  echo "startup_gain_db = $worst_gain"
}

case $bench in
  channel) run_channel ;;
  stwindow) run_stwindow ;;
  startsound) run_startsound ;;
  *) fail "unknown bench '$bench'" ;;
esac
