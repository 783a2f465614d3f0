# Pseudo-resistor noise in .noise

## Failure

`.noise` gives a subthreshold pfet at zero drain-source voltage about 32 times less current noise than 4kT gds, so the noise bench leaves the pseudo-resistors almost out of noise_hi.

## Cause

The kit's BSIM4 noise model takes the channel's thermal noise from the inversion charge, which is tiny in weak inversion, instead of the 4kT/R that a channel at zero bias has.

## Fix

The pseudo-resistors' noise is added by hand. Each side's path puts a current noise of 4kT/R into its input node, which the feedback capacitor turns into output voltage. Referred to the sensor's differential source, both sides together give

    v^2 = 2 (4kT / R) (1/300 Hz - 1/10 kHz) / (4 pi^2 Cs^2)

with Cs = 1 pF. At fast (70 C), where the path is lowest at 2.47 Tohm, this is 1.1 uVrms. Added in quadrature to the 8.65 uVrms that the noise bench gives there, noise_hi becomes about 8.72 uVrms against the 12 uVrms limit. The path's value is from the op bench (schematic), and the noise figure from the noise bench (schematic).
