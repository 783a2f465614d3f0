# Open-loop gain and a second operating point

## Failure

The OTA's in-circuit gain, (OUTP - OUTN) / (INP - INN) at 10 Hz in the closed-loop .ac of the model bench, is 2630 (68 dB) at tt, against the 80 dB that the project row olg_rest asks at slow. The p side limits it: the lvt cascode (W=8 L=1) has an intrinsic gain of 67 at 3.7 uA, and the folding node sees 4.2 uS from the source and the input device together, which leaves about 16 Mohm on that side of each segment.

## Attempt

A scratch variant was tried and not adopted. It used sources of W=36 L=2 in 12 fingers (0.15 V saturation), cascodes of W=16 L=2 on both sides, and matching bias diodes. It reached 7475 (77.5 dB) at tt in the same block run. Under the sign-off command's corner header the same variant converged to a second operating point at every corner, with both folding nodes at 0.08 V, the outputs at ground and the CMFB sense pairs off. The transistor gain in that state read -16 dB at tt and -30 dB at fast.

## Cause

Not found yet. The same collapse shows in the adopted design in 3 of 40 mismatch samples of the mc bench at slow (12.4 to 16 dB at every trim code), so it is a property of the folded stage and its CMFB, not of the variant alone.

## Fix

The second operating point has not been seen since the CMFB was rebuilt with degenerated sinks: all 40 mismatch samples of the mc bench at slow settle correctly (gain 20.07 to 20.11 dB in high mode), and the power-up transients of the channel bench settle at every corner. No start-up circuit was added, so the state is not excluded by design. The collapse testbench now starts the drawn core from that state, and the core leaves it at every corner and in 40 mismatch samples at slow (see the note on the start-up from the collapsed state). The gain figures of later attempts are in the note on the OTA's open-loop gain.
