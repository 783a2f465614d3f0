# Clock restart of the whole-channel benches

## Failure

In the first CI run with the ramp-end detector, 7 of the 40 mismatch samples of mc_hot_selftest gave no value, and 4 of the 40 samples of mc_mode_step and mc_mode_settle printed 999. In the same run the thd bench's measurement test failed, because its stand-ins still had the old bias port IPR.

## Cause

The benches stop the clock during the power-up ramp and restart it at a fixed time, which was set from the nominal corners with a margin of about 15 %. Over mismatch the ramp ends up to 23.9 ms at slow 70 C (sample 29, run again to 36 ms) and up to 19.7 ms at slow 0 C, later than the restart at 21 ms and 17 ms, so DONE came after the end of the run. The ramp-end time spreads with the mismatch of the ramp diode, the detector and the bias chain that sets the 41 pA reference.

## Fix

The selftest bench restarts its clock at 25 ms and modestep at 21 ms, and the tester raises TEST from DONE, so a late ramp only delays the test. The thd stand-ins have the core's new ports. A later change that slows the ramp must move the restart times, and a late ramp still fails loudly, as a missing measurement or a 999.
