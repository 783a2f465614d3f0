# Clock restart of the whole-channel benches

## Failure

In the first CI run with the ramp-end detector, 7 of the 40 mismatch samples of mc_hot_selftest gave no value, and 4 of the 40 samples of mc_mode_step and mc_mode_settle printed 999. In the same run the thd bench's measurement test failed, because its stand-ins still had the old bias port IPR.

## Cause

The benches stop the clock during the power-up ramp and restart it at a fixed time, which was set from the nominal corners with a margin of about 15 %. Over mismatch the ramp ends up to 23.9 ms at slow 70 C (sample 29, run again to 36 ms) and up to 19.7 ms at slow 0 C, later than the restart at 21 ms and 17 ms, so DONE came after the end of the run. The ramp-end time spreads with the mismatch of the ramp diode, the detector and the bias chain that sets the 41 pA reference.

## Fix

The selftest bench restarts its clock at 25 ms and modestep at 21 ms, and the tester raises TEST from DONE, so a late ramp only delays the test. The thd stand-ins have the core's new ports. A later change that slows the ramp must move the restart times, and a late ramp still fails loudly, as a missing measurement or a 999.

## Extracted core

On the first runs of the extracted core, idd printed 1 A for both modes and the channel bench's tones printed 999. The ramp ended at 13.9 ms at tt and 17.3 ms at slow, 26 % later than on the schematic (11.0 and 14.0 ms), after the clock restarts at 13 ms and 16 ms. The extraction adds about 0.4 pF of wiring to VBST, which the ramp diode discharges together with the 1 pF ramp capacitor and the copies' gates.

The slower ramp was kept, because it sweeps the pseudo-resistors more gently and halves the offset that a tone leaves at fast (startsound 9.7 mV against 16.2 mV on the schematic). The restarts moved by the same 26 % and a margin: idd to 16 ms, channel and stwindow to 20 ms, modestep to 27 ms and selftest to 33 ms. The startsound restart at 20 ms already lay 2.6 ms after the latest corner.

## Larger ramp capacitor

The ramp capacitor grew from 1 pF to 1.4 pF to slow the sweep at fast 0 C (`doc/notes/amp-power-up-in-sound.md`), and the ramp ends about 1.2 times later again. The restarts moved to 19 ms (idd), 24 ms (channel and stwindow), 25 ms (startsound), 33 ms (modestep) and 40 ms (selftest), each about 3 to 5 ms after the latest ramp end that its corners and samples reach.

## Restart at the ramp end

Fixed restarts had to lie after the latest ramp end of any corner and sample, so most runs simulated milliseconds of ramp that no figure read, and every slower ramp moved six decks. With the 2.45 pF ramp capacitor the ramp ends up to 55.5 ms after power-up over the mismatch samples at slow 70 C, against 30.4 ms at slow 0 C.

The selftest, stwindow, modestep and startsound benches now include `benches/restart_clock.spice`. It reads RAMP_END inside the channel from 1 ms on, latches its rise, and starts a digital oscillator that idles at 1 Hz until then, so the ramp still runs with no clock breakpoints. A digital delay of the same latch stops the run with `stop when` a fixed time after the ramp end, and modestep times its three clock bursts and both mode changes from it. A ramp that never ends stops the run at 90 ms with missing figures, and the watchdog of rdo_seq rose from 6000 to 9000 edges so that it stays beyond the slowest ramp. The channel and idd benches keep fixed restarts at 33 ms and 25 ms, after the latest ramp end of their corners.
