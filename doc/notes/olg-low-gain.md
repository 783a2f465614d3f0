# OTA open-loop gain below the 80 dB and 70 dB rows

## Failure

The olg testbench measures the OTA's gain in place in rdo_amp. A bench servo drives the input pins so that OUTP - OUTN sits at each level from -0.4 to +0.4 V, and the gain is the ratio of the differential output to the differential input at 1 uHz. The rows need at least 80 dB at rest and 70 dB with each output 0.2 V from VCM, at slow 1.5 V.

| Corner | Gain at rest | Gain at 0.2 V a side | Output common mode at rest | Output common mode at 0.2 V a side |
|---|---|---|---|---|
| tt, 1.8 V, 27 C | 59.5 dB | 49.5 dB | VCM + 62 mV | VCM + 216 mV |
| slow, 1.5 V, 0 C | 54.3 dB | 23.7 dB | VCM + 76 mV | VCM + 219 mV |

Low mode gives the same gain within 0.1 dB at both corners.

## Cause

Two effects add up. The gain at rest is about 25 dB short, so the output resistance of the folded cascode is far below the budget. The common-mode loop also lets the output common mode rise with the differential swing. Each pair of rdo_cmfb compares one output with VCM, and at 0.2 V a side the weak-inversion pairs are fully switched, so the common-mode error grows to about 0.22 V. At slow 1.5 V the high output then sits near 1.2 V, above the output cascodes' range, and the gain collapses.

## Fix

Not fixed yet. The OTA needs more output resistance (longer output cascodes and sinks, or gain boosting), and the CMFB needs a linear range of at least 0.2 V a side, for example degenerated or strong-inversion difference pairs, or a resistive output sense. Rerun olg and thd at slow after any change.
