# Power-up in sound

## Failure

A scratch transient of the amplifier alone at slow, 1.5 V and 0 C, with VDD ramped in 20 us, a 40 mV peak 1 kHz tone at the sensor source from time zero and the reset released at its peak (250 us), left the differential output at an average of -389 mV from 2 to 4 ms, swinging from 0 to -745 mV, with the common mode 163 mV below VCM. The offset did not decay within the run.

## Cause

The reset stores the instantaneous input on Cf. The pseudo-resistors' gate nodes are pulled up with VCM at power-up through the replicas' gate capacitance and discharge only with the 0.5 pA replica current, so for about a second after power-up the pseudo-resistors are far above their final resistance, not below it.

## Fix

Not built yet. The part needs a hold of the pseudo-resistor gates near ground after power-up, released into the replica's slow ramp, on a signal that the self-test's reset pulses do not touch, because a pseudo-resistor near 1 Gohm during a test step would let the step decay within the 10 us before the strobe. It stays on the pending list as startup-sound.
