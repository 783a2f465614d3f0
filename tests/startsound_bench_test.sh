#!/usr/bin/env bash
# Start-up in sound bench checks
set -uo pipefail

work=build/tests/startsound
mkdir -p "$work"
failures=0

# Run the startsound bench at tt and 27 C on a stand-in amplifier
# The temperature is given so that the cold row does not add a second set of four runs.
run_startsound() {
  local name=$1 config="$work/$1.toml" status
  echo "startsound test: running stand-in $name"
  rm -rf "${work:?}/$name" "$work/$name.log"
  bash tests/standin_config.sh rdo_amp "tests/cases/$2" "$config" || return 1
  signoff sim "$config" startsound --corner tt --at temp=27 --samples 0 -j 1 --out "$work/$name" > "$work/$name.log" 2>&1
  status=$?
  echo "startsound test: signoff sim exited with $status, log in $work/$name.log"
  grep '^startsound tt' "$work/$name.log"
  return 0
}

# Run the startsound bench on a copy of the project whose deck carries a planted bug
run_planted() {
  local name=$1 patch=$2 copy="$work/$1.root" status
  echo "startsound test: running planted bug $name"
  rm -rf "${copy:?}" "$work/$name.log"
  mkdir -p "$copy/build"
  cp -r benches ip scripts signoff tests "$copy/" && cp -r build/rtl "$copy/build/" || return 1
  if ! (cd "$copy" && patch -p1 -s < "$patch" && bash tests/standin_config.sh rdo_amp tests/cases/startsound_standin_first.spice "$name.toml"); then
    echo "startsound test: the $name copy could not be set up"
    return 1
  fi
  (cd "$copy" && signoff sim "$name.toml" startsound --corner tt --at temp=27 --samples 0 -j 1 --out run) > "$work/$name.log" 2>&1
  status=$?
  echo "startsound test: signoff sim exited with $status, log in $work/$name.log"
  grep '^startsound tt' "$work/$name.log"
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
  sed -nE "s/^startsound tt[^:]*: (.*, )?$2=([-+0-9.eE]+)(,.*)?$/\2/p" "$work/$1.log"
}

# Count a miss unless every element line of the stand-in is in the netlist the bench read
check_netlist() {
  local name=$1 standin=tests/cases/$2 netlist
  netlist=$(find "$work/$name/spec/startsound" -name cells.spice 2>/dev/null | head -n 1)
  if [ -z "$netlist" ] || grep -vE '^\s*(\*|$)' "$standin" | grep -qvxFf "$netlist"; then
    echo "startsound test: MISS, the $name run did not simulate $standin"
    failures=$((failures + 1))
  fi
}

# Compare a value with its known one
check() {
  local label=$1 got=$2 want=$3 tolerance=$4
  if [ -n "$got" ] && awk -v g="$got" -v w="$want" -v t="$tolerance" 'BEGIN { d = g - w; exit !(d <= t && d >= -t) }'; then
    echo "startsound test: $label = $got, expected $want"
  else
    echo "startsound test: MISS, $label = '$got', expected $want +/- $tolerance"
    failures=$((failures + 1))
  fi
}

expect() {
  check "$1 $2" "$(figure "$1" "$2")" "$3" "$4"
}

# Count a miss unless a worst-case figure repeats the run it names
expect_pick() {
  local name=$1 worst=$2 run=$3 got picked
  got=$(figure "$name" "$worst")
  picked=$(figure "$name" "$run")
  if [ -n "$got" ] && [ "$got" = "$picked" ]; then
    echo "startsound test: $name $worst is $run"
  else
    echo "startsound test: MISS, $name $worst = '$got' is not $run = '$picked'"
    failures=$((failures + 1))
  fi
}

# Run the stand-ins and the planted bugs side by side, each with one thread
echo "startsound test: four stand-ins and two planted bugs, up to $TEST_JOBS at once"
start run_startsound half startsound_standin_half.spice > "$work/half.out" 2>&1
start run_startsound first startsound_standin_first.spice > "$work/first.out" 2>&1
start run_startsound later startsound_standin_later.spice > "$work/later.out" 2>&1
start run_startsound frozen channel_standin_frozen.spice > "$work/frozen.out" 2>&1
for name in missing twice; do
  start run_planted "sound_$name" "$PWD/tests/cases/startsound_sound_$name.patch" > "$work/sound_$name.out" 2>&1
done
wait
cat "$work"/{half,first,later,frozen,sound_missing,sound_twice}.out

# Half the settled gain over 2 to 3 ms, with DONE after the gain step
check_netlist half startsound_standin_half.spice
done_us=$(figure half done_us)
if [ -n "$done_us" ] && awk -v d="$done_us" 'BEGIN { exit !(d > 3700) }'; then
  echo "startsound test: half done_us = $done_us, after the gain step"
else
  echo "startsound test: MISS, half done_us = '$done_us', expected after 3700"
  failures=$((failures + 1))
fi
expect half done_tone_mv 400 1
for k in 0 1 2 3; do
  expect half "gain${k}_db" -6.021 0.02
done
expect half startup_gain_db -6.021 0.02

# Offsets of 500, 100, 300 and 100 mV, worst in the first run
check_netlist first startsound_standin_first.spice
expect first done_tone_mv 400 1
for entry in 0:500 1:100 2:300 3:100; do
  expect first "sound${entry%%:*}_mv" "${entry#*:}" 3
  expect first "gain${entry%%:*}_db" 0 0.02
done
expect first startup_sound_mv 500 3
expect_pick first startup_sound_mv sound0_mv
expect first startup_gain_db 0 0.02

# Offsets of 300, 100, 500 and 100 mV, worst in the third run
check_netlist later startsound_standin_later.spice
expect later done_tone_mv 400 1
for entry in 0:300 1:100 2:500 3:100; do
  expect later "sound${entry%%:*}_mv" "${entry#*:}" 3
  expect later "gain${entry%%:*}_db" 0 0.02
done
expect later startup_sound_mv 500 3
expect_pick later startup_sound_mv sound2_mv
expect later startup_gain_db 0 0.02

# Outputs that never move, a missing offset and a doubled one must each fail the bench
check_netlist frozen channel_standin_frozen.spice
for entry in "frozen:frozen/spec:printed tone_mv = 0 against done_tone_mv = 0" \
  "sound_missing:sound_missing.root/run/spec:printed 0 'sound_mv' lines" \
  "sound_twice:sound_twice.root/run/spec:printed 2 'sound_mv' lines"; do
  name=${entry%%:*}
  entry=${entry#*:}
  folder=$work/${entry%%:*}
  reason=${entry#*:}
  for item in startup_sound_mv startup_gain_db; do
    got=$(figure "$name" "$item")
    if [ -n "$got" ]; then
      echo "startsound test: MISS, $name printed $item = $got"
      failures=$((failures + 1))
    fi
  done
  if grep -rqF -- "$reason" "$folder/startsound" 2>/dev/null; then
    echo "startsound test: $name failed the bench, as it must ($reason)"
  else
    echo "startsound test: MISS, $name did not fail the bench with '$reason'"
    failures=$((failures + 1))
  fi
done

echo "startsound test failures = $failures"
[ "$failures" -eq 0 ]
