# Input level depends on gmin at slow

## Failure

The input level at rest must not depend on gmin, so the op testbench was run at gmin 1e-15 and 1e-16 with everything else the same. The two must agree within 1 mV.

| Corner | input_dev_mv at 1e-15 | input_dev_mv at 1e-16 | Difference |
|---|---|---|---|
| tt, 1.8 V, 27 C | 31.15 | 31.77 | 0.62 mV |
| slow, 1.5 V, 0 C | 67.46 | 69.66 | 2.2 mV |
| fast, 1.95 V, 70 C | 0.338 | 0.345 | 0.007 mV |

Slow misses the 1 mV agreement, and its input also sits 67 mV from VCM against the 50 mV row.

## Cause

At slow 0 C the pseudo-resistor path is about 5 Tohm at rest and its halves pass only a few fA, so gmin at 1e-15 S on the junctions of the input node still carries a measurable share of the current that sets the input level.

## Fix

The input level followed the output common mode, which the first CMFB left 60 to 75 mV above VCM, so the input sat where the pseudo-resistor's input half conducts least. With the rebuilt common-mode loop the outputs sit within 6 mV of VCM, and the two runs now agree.

| Corner | input_dev_mv at 1e-15 | input_dev_mv at 1e-16 | Difference |
|---|---|---|---|
| tt, 1.8 V, 27 C | 2.016 | 2.237 | 0.22 mV |
| slow, 1.5 V, 0 C | 3.015 | 3.147 | 0.13 mV |
| fast, 1.95 V, 70 C | 0.488 | 0.495 | 0.007 mV |

Both columns are from `signoff sim` runs of the op bench at commit 41cc086, the second with gmin=1e-16 in a scratch copy of the configuration.
