# Start-up in sound passed with a dead output

## Failure

The startsound command bench was run at tt and 27 C on the stand-in amplifier whose outputs never move in a transient (`tests/cases/channel_standin_frozen.spice`). It printed gain0_db to gain3_db as `none`, startup_gain_db = 0 and startup_sound_mv = 0, so startup_gain and startup_sound were both reported as met.

## Cause

The script takes each run's gain as 20 log(tone_mv / done_tone_mv) in awk. With both tones at 0, mawk prints `-nan` and does not stop. The comparison that keeps the gain of largest magnitude then reads `-nan` as an unset variable, that is 0, so no run replaced the starting value of 0 dB. An offset of 0 mV is a valid reading, so startup_sound could not tell the dead channel either.

## Fix

The script stops the bench unless both tone_mv of the run and done_tone_mv of the first run are above zero, with the message `startsoundK printed tone_mv = ... against done_tone_mv = ...`. The startsound measurement test (`tests/startsound_bench_test.sh`) runs the same stand-in and requires that message and no startup figure.
