# Mode step over mismatch

## Failure

Over 40 mismatch samples at slow the output step at a mode change spread from 1.2 to 56.5 mV (records/modestep-mc.md), against the 10 mV stretch limit, while the nominal runs read 0.004 mV or less.

## Cause

Switching segment B moves the OTA's offset by half the two segments' offset difference. The step reaches the output multiplied by the noise gain at mid-band, about 17, and decays only with the pseudo-resistors' time constant, which is seconds.

## Attempt

The boost was let ride through the change. The amplifier alone was run at slow with the mismatch of sample 16, the sample with the largest difference between the high-mode and low-mode output offsets among the 40 (2.07 mV), with SEG_CON and SEG_ON stepped two cycles apart as rdo_seq does. For the boosted runs PR_BOOST was high for 250 us around the change and PR_RAMP was cut 2 ms after it.

| Run | Sensor | Step, 1 ms after the change | Tone in the millisecond after the change | Offset after the cut |
|---|---|---|---|---|
| No boost | silent | 15.2 mV | | |
| Boost | silent | 1.3 mV | | 1.05 mV |
| No boost | 40 mV peak, 1 kHz | 15.2 mV | 337 mV | |
| Boost | 40 mV peak, 1 kHz | 0.7 mV | 89 mV | 122.6 mV |

In silence the boost brings the step down to the DC offset change itself. In sound it drops the tone to a quarter for a millisecond and leaves a 123 mV offset when it ends, which is a louder click than the step it removes. The attempt was not adopted, and a mode change does not use the boost.

The stretch rows mc_mode_step and mc_mode_settle stay as measured, without the boost.
