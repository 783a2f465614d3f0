# Self-test fails on the high-edge comparator

## Failure

The selftest bench at tt latches FAIL although every step lies inside the window. The differential output at each strobe is 389.3 mV and -389.3 mV in high mode and 389.8 mV and -389.8 mV in low mode, against a window of 356.5 to 448.8 mV. The low-edge comparator judges every step correctly. The high-edge comparator reads 0 on the positive steps and 1 on the negative steps, so each step is judged too large.

| Step | Output at strobe | REF_SWAP | CMP_LO | CMP_HI | Expected CMP_HI |
|---|---|---|---|---|---|
| High mode, positive | 389.3 mV | 0 | 1 | 0 | 1 |
| High mode, negative | -389.3 mV | 1 | 0 | 1 | 0 |
| Low mode, positive | 389.8 mV | 0 | 1 | 0 | 1 |
| Low mode, negative | -389.8 mV | 1 | 0 | 1 | 0 |

## Cause

The output common mode leaves VCM during the step. It sits 60.5 mV above VCM before the step and 208 mV above it at every strobe. At the first strobe at tt the outputs are 1.2025 V and 0.8132 V with VCM at 0.7997 V. The bias line VBNC (0.650 V), the taps (448.6 mV and 356.3 mV apart) and the injector's plate levels are where they should be.

Each preamp pair of rdo_wcomp compares one output with one tap, so each pair sees the output common-mode error plus half the distance to the threshold. With 208 mV of error the high-edge pairs see 238 mV and 179 mV and both are fully switched. The decision then rests on the two tail currents, which differ because the tails sit at different drain voltages (0.365 V and 0.672 V). The tail of the pair that takes the upper output always wins. That makes the high-edge comparator read the polarity of the step instead of its size, and the low-edge comparator is right only because its upper pair happens to be the one that should win.

The comparator testbench shows the same effect when both outputs are shifted by a common-mode error. These are the nominal trip points at slow and 1.5 V.

| Output common-mode error | Low trip point | High trip point |
|---|---|---|
| -100 mV | 373.25 mV | 480.76 mV |
| -50 mV | 360.25 mV | 453.55 mV |
| 0 mV | 356.75 mV | 448.05 mV |
| +50 mV | 353.75 mV | 444.05 mV |
| +100 mV | 344.25 mV | 431.55 mV |
| +150 mV | 315.00 mV | 392.99 mV |
| +200 mV | not found | 315.00 mV |

With mismatch the error grows, because the pairs' lost gain magnifies the random tail mismatch. In ten samples at slow the high trip point spans 446.05 to 449.55 mV with no common-mode error and 434.05 to 450.05 mV with +60 mV, which is already past the 10 mV comparator budget.

The common-mode error comes from rdo_cmfb. The output sinks need 1.75 uA of sense current at tt (1.70 uA at slow, 1.79 uA at fast), while the two 1 uA pairs give 1 uA at balance, so the loop settles with the outputs about 60 mV high. During the step each output moves about 195 mV from VCM, which drives each weak-inversion pair far past its linear range of about 70 mV. The sense current then hardly depends on the common mode, and the loop finds its 1.75 uA only with the common mode about 200 mV above VCM.

A scratch run shows that the rest of the channel is right. With rdo_cmfb replaced by a linear sense current of the same transconductance (14.8 uS) and the rest current that the sinks need, and every other block as transistors, the self-test passes at all three corners.

| Corner | Steps (high mode) | Steps (low mode) | Judged bits | Verdict |
|---|---|---|---|---|
| tt | 392.4 mV | 392.7 mV | all 1 | pass |
| slow | 388.9 mV | 389.5 mV | all 1 | pass |
| fast | 390.2 mV | 389.3 mV | all 1 | pass |

## Fix

The fix belongs in the common-mode loop of rdo_amp. It must hold the output common mode within 25 mV of VCM with the differential output anywhere up to 449 mV either way, at every corner and in every mismatch sample. That needs a common-mode sense that stays linear over at least 250 mV a side and a rest offset near zero.

The selftest bench now prints `step_cm_err_mv`, the largest common-mode error at the four strobes, so you can see this margin in every run.

The common-mode loop was rebuilt with strong-inversion sense pairs and degenerated sinks (see the note on the output common mode). The largest common-mode error at the strobes is now 12.2, 4.5 and 15.0 mV at tt, slow and fast, the steps are 398.7, 399.3 and 396.9 mV in high mode, and the self-test passes at every corner and in all 40 mismatch samples at slow (selftest bench, `signoff sim`).
