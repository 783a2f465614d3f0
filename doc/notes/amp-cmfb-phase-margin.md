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

Open. The circuit is not changed by the bench. Lowering the CMFB loop's crossover (less gm in the difference pairs or a smaller sink-to-diode ratio) or moving the CMC pole up (smaller sink gates) must be decided with the amplifier's design.
