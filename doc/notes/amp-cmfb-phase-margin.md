# Common-mode loop phase margin in high mode

## Failure

The stability bench gives the common-mode feedback loop 44.0 degrees of phase margin in high mode at tt and 40.1 degrees at fast, against the specification's 45 degrees. Low mode has 57 to 67 degrees, slow high mode 52.6 degrees, and the main loop has about 91 degrees at every corner.

| Corner | High mode | Crossover | Low mode | Crossover |
|---|---|---|---|---|
| tt | 44.0 deg | 3.06 MHz | 60.1 deg | 1.79 MHz |
| slow | 52.6 deg | 2.55 MHz | 66.9 deg | 1.44 MHz |
| fast | 40.1 deg | 3.13 MHz | 57.0 deg | 1.82 MHz |

## Cause

The loop is measured broken at the CMFB output (CMC), and again at the segments' drains in common mode. Both breaks give the same margin within 0.1 degree. The closed-loop response from VCM to the output common mode peaks by 2.3 dB near 3.2 MHz in high mode at tt, which agrees with a margin near 45 degrees. In high mode both segments' sinks hang on CMC, so the loop crosses over near 3 MHz, where the second pole (the CMC node with four sink gates, and the SENSE diode) costs about 90 degrees.

## Fix

The CMC node had the full gate capacitance of four W=8 L=4 sinks behind a 1 uA diode. The sinks are now W=4 L=2 with 32 kohm source resistors, and the CMC diode carries 4 uA through 48 kohm, which moves that pole above 10 MHz. The pairs in strong inversion also lower the loop's crossover. The common-mode loop now has 52.3, 54.7 and 50.8 degrees in high mode at tt, slow and fast, and 66 to 67 degrees in low mode (stab bench, `signoff sim`).
