# Faults found by the measurement tests

## What failed

Two known-answer tests of the measurement code failed on their first runs. In the stab bench, a stand-in whose first stage senses the wrong outputs (a positive loop) printed pm_dm_hi_deg = 242.07 and pm_dm_lo_deg = 225.2, which met their rows. In the op bench, an amplifier whose outputs never move printed r_pseudo_tohm = 0, which met pr_max.

## Cause

The stab bench's phase margin is 180 degrees plus the loop's phase at the crossing, so a positive loop, which starts at 0 degrees instead of -180, reads 180 degrees too high, and the bench kept any margin from a loop that crossed once. The op bench reads the path's resistance from the outputs' response to test currents on the inputs, so outputs that do not respond read as no resistance.

## Fix

The stab bench drops every margin above 180 degrees, so a positive loop gives no figure and the bench fails. The op bench prints the resistance only while the amplifier holds INP and INN within 1 % of the output voltage, which the core does with a ratio of about 4e-4 at slow 0 C and fast 70 C. Both tests stay in `tests/` (`stab_bench_test.sh`, `op_bench_test.sh`).
