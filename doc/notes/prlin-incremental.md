# Pseudo-resistor under 1 Tohm at full swing

## Failure

The prlin testbench holds the input pins of a second rdo_amp at the rest level of the first and drives both outputs from VCM - 0.2 V to VCM + 0.2 V. It reads the current of each input pin. At tt the incremental resistance of the INP-to-OUTN path falls to 0.98 Tohm with the output 0.2 V above VCM, against the 1 Tohm row. The chord resistance from the rest point stays above 3.4 Tohm, and at rest the path is 3.6 Tohm.

| Corner | At rest | Least chord | Least incremental |
|---|---|---|---|
| tt, 1.8 V, 27 C | 3.56 Tohm | 3.46 Tohm | 0.98 Tohm |
| slow, 1.5 V, 0 C | 2.71 Tohm | 2.73 Tohm | 1.17 Tohm |
| fast, 1.95 V, 70 C | 75.4 Tohm | 0.94 Tohm | 0.14 Tohm |

## Cause

The output half of the path has its gate and well following the output through a replica, and above VCM its current rises faster than the replica tracks. Note that a few fA flow at zero volts across the path, from junction and gmin currents at the middle nodes, so V/I taken from zero is not a usable chord near rest. The testbench takes the chord from the rest point instead.

## Fix

Not fixed yet. A longer output half, or a replica ratio that keeps the output half's gate drive lower above VCM, would restore the margin. Rerun prlin at every corner after any change.
