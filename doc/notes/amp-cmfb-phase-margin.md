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

## Margin after extraction

The extracted core left the common-mode loop 49.9, 53.8 and 48.5 degrees in high mode at tt, slow and fast, and 63.2, 65.2 and 63.2 degrees in low mode. The loop was probed with a voltage source at CMC in a copy of the stab deck at fast. Up to the 3.1 MHz crossover the output node acts as a clean integrator (89.8 degrees at 3.2 MHz). The path from the output common mode to SENSE lags by 22 degrees at 3.2 MHz, which puts a pole near 7.5 MHz at SENSE. The SENSE diode XM7 and the CMC copy XM9 were W=2 and W=8 at L=2, so about 100 fF of gate hung on a 1 uA diode.

The attempts below changed only XM7, XM8 and XM9, at the same currents and the same 1 to 4 ratio. Those marked as an edited extraction were run on a copy of the stab deck with the extracted device lines edited, and the others were drawn and extracted.

| Attempt | XM7, XM8 | XM9 | pm_cm_hi tt, slow, fast | Output CM - VCM at rest, fast | Source |
|---|---|---|---|---|---|
| Before | W=2 L=2 | W=8 L=2 | 49.9, 53.8, 48.5 deg | -8.7 mV | extracted |
| Shorter | W=1 L=1 | W=4 L=1 | fast 58.3 deg | not run | edited extraction |
| Shorter, drawn | W=1.5 L=1.5 | W=6 L=1.5 | 55.6, 59.6, 54.2 deg | -12.0 mV | extracted |
| Narrower | W=1 L=2 | W=4 L=2 | fast 51.4 deg | -5.1 mV | edited extraction |
| Narrowest, drawn | W=0.7 L=2 | W=2.8 L=2 | see below | -2.9 mV | extracted |

The shorter devices give the most phase, but they raised the self-test's output common-mode error at fast from 22.0 to 29.9 mV (selftest bench, nominal run), over its 25 mV limit. XM9's drain sits at CMC (0.92 V) while XM7's sits at SENSE (1.46 V) at fast and 1.95 V, and at L=1.5 channel-length modulation lets XM9 carry more than four times the sense current. The sinks then pull the outputs down. The narrow devices at L=2 keep the pole about as high, because their gate area falls with W while gm falls only with the square root of W. Their larger Vov also makes the same drain-voltage difference a smaller share of the current, so the common-mode error at rest fell.

## Fix

XM7 and XM8 are W=0.7 L=2, and XM9 is four fingers of XM7. Note that the mirror's gate area fell from 4 to 1.4 um2, so its mismatch adds about 1.7 times more to the output common-mode spread.

The extracted core now has these margins (stab bench, `signoff sim signoff/readout.toml stab --corner C`). The main loop is unchanged at 87.3 to 89.6 degrees.

| Corner | pm_cm_hi before | pm_cm_hi after | pm_cm_lo before | pm_cm_lo after |
|---|---|---|---|---|
| tt | 49.9 deg | 52.9 deg | 63.2 deg | 65.0 deg |
| slow | 53.8 deg | 55.8 deg | 65.2 deg | 66.4 deg |
| fast | 48.5 deg | 52.6 deg | 63.2 deg | 66.0 deg |
