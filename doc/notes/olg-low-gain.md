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

## Attempts

| Attempt | Change | Gain at rest, slow | Gain at 0.2 V a side, slow | Run |
|---|---|---|---|---|
| 1 | First cut: cascodes W=8 L=1, sources W=18 L=2, CMFB pairs in weak inversion | 54.3 dB | 23.7 dB | olg bench, `signoff sim` |
| 2 | Sources W=36 L=2, cascodes W=16 L=2 (not adopted) | 77.5 dB in place at tt | not measured | scratch block run; a second operating point appeared, see the note on the open-loop gain |
| 3 | Sources W=72 L=4, p cascodes W=48 L=3, n cascodes W=8 L=2, input pair W=24 L=1.5, degenerated sinks, linear CMFB with the common mode within 6 mV of VCM | 75.0 dB | 69.5 dB | olg bench, `signoff sim` |

A fourth change moved the p cascodes' bias up (VCASP diode W=0.42 L=2 in place of L=2.5), which gives the output cascodes more room at slow 70 C. THD there improved from -60.4 to -63.7 dB, while the gain at slow fell to 72.9 dB at rest and 69.0 dB at 0.2 V a side (olg and thd benches, `signoff sim`). It was adopted for the THD margin.

With attempt 3 the gain at rest is 75.3, 75.0 and 72.9 dB and at 0.2 V a side 71.9, 69.5 and 68.4 dB at tt, slow and fast. The common mode now holds at the swing, and the gain falls where the output cascodes lose saturation. THD meets its row with attempt 3 (-60.4 dB at slow 70 C, see the note on THD).

## Fix

Open after three attempts. The remaining 5 to 7 dB at rest is the folding node's resistance (about 0.36 Mohm from the source and the input device) times the p cascode's intrinsic gain of about 100. Gain boosting of the p cascodes, or a cascode on the input pair, is the next step. The rows olg_rest and olg_swing stay pending with their best figures.
