# Start-up from the collapsed state

## Risk

The note on the open-loop gain and a second operating point records a state of the OTA core with both outputs at ground, the folding nodes near 0.08 V and the CMFB sense pairs off. It showed in a scratch variant and in 3 of 40 mismatch samples of an earlier design. It has not been seen since the CMFB was rebuilt, but no circuit excludes it, so the drawn core is now started from that state on purpose.

## Testbench

The collapse testbench simulates rdo_amp alone with rdo_bias and rdo_refdiv, the sensor and the loads of the gain testbenches, a DC supply, high mode, the mid trim code and the reset released. Initial conditions hold OUTP and OUTN at 0 V and the folding nodes of both segments at 0.08 V while the operating point is solved, and the transient releases them at time zero and runs for 200 us. The folding nodes are the layout's labels XOTAA_FOLDN, XOTAA_FOLDP, XOTAB_FOLDN and XOTAB_FOLDP, which the flat extraction keeps.

| Figure | Meaning |
|---|---|
| `rest_cm_mv` | Output common mode minus VCM at the amplifier's own operating point, before the transient |
| `collapse_start_cm_mv` | Output common mode at the first time point |
| `collapse_start_fold_mv` | Highest of the four folding nodes at the first time point |
| `collapse_recover_us` | Last time at which the output common mode is more than 25 mV from its level at rest |
| `collapse_cm_err_mv` | Output common mode minus VCM, as a magnitude, averaged over 190 to 200 us (row `collapse_cm`, at most 25 mV at every corner) |
| `collapse_cm_shift_mv` | The same average minus the level at rest, as a magnitude |

ngspice ignores an initial condition on a net that the netlist lacks and gives only a warning. The testbench therefore prints `collapse_cm_err_mv` only when the outputs start within 50 mV of ground and every folding node between 60 and 100 mV, and a run without it fails the row.

## Result

The core leaves the state at every corner. In the waveforms at slow, slow 70 C and fast 0 C the outputs start at 0 V and the folding nodes at 0.080 V. The folding sources pull the folding nodes above 1 V within 50 ns and then charge the outputs through the cascodes while the sinks are still off. The CMFB takes the common mode over near VCM, and the outputs settle within about 0.5 us.

| Corner | Common mode at rest | Recovery | `collapse_cm_err_mv` | Shift from rest |
|---|---|---|---|---|
| tt, 1.8 V, 27 C | -5.83 mV | 0.42 us | 6.35 mV | 0.52 mV |
| slow, 1.5 V, 0 C | 0.50 mV | 0.47 us | 0.35 mV | 0.16 mV |
| fast, 1.95 V, 70 C | -8.69 mV | 0.41 us | 10.76 mV | 2.07 mV |
| slow at 70 C | -4.48 mV | 0.45 us | 6.89 mV | 2.41 mV |
| fast at 0 C | -2.15 mV | 0.42 us | 2.12 mV | 0.03 mV |

Over 40 mismatch samples at slow every sample recovers within 0.42 to 0.53 us and ends within 0.002 to 1.96 mV of its own common mode at rest. The error against VCM spreads from 1.46 to 26.42 mV. Samples 4, 22 and 31 read 25.78, 26.03 and 26.42 mV, because their common mode at rest is already 25.20, -24.42 and 26.82 mV from VCM (the same samples of the op testbench give the same levels). The row is judged at the corners, as written, and the spread of the resting common mode over mismatch is not a fault of the start.

Note that the start leaves a differential output of up to 139 mV over the samples (at most 7.3 mV at the corners) at 200 us. The inputs start where the grounded outputs pulled them through the pseudo-resistors (0.70 to 0.79 V), and that charge on Cf decays with the pseudo-resistors' time constant of seconds or at the next AMP_RST pulse.

A scratch `.op` of the same run decks, with `.nodeset` in place of `.ic` at the same levels, converges to the normal operating point at all five corners.

## Fix

None needed. The state is not an equilibrium of the drawn core while rdo_bias runs, so no start-up guard was added. The testbench does not cover a start in which the bias lines are off as well, because rdo_bias is solved at its own operating point.

All figures are from the extracted rdo_amp with rdo_bias and rdo_refdiv from their schematics, in `signoff sim signoff/readout.toml collapse` runs of commit 9424b60 at tt, slow and fast, at slow with `--at temp=70`, at fast with `--at temp=0`, and at slow with `--samples 40`.
