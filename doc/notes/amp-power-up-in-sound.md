# Power-up in sound

## Failure

A scratch transient of the amplifier alone at slow, 1.5 V and 0 C, with VDD ramped in 20 us, a 40 mV peak 1 kHz tone at the sensor source from time zero and the reset released at its peak (250 us), left the differential output at an average of -389 mV from 2 to 4 ms, swinging from 0 to -745 mV, with the common mode 163 mV below VCM. The offset did not decay within the run.

## Cause

The reset stores the instantaneous input on Cf. The pseudo-resistors' gate nodes are pulled up with VCM at power-up through the replicas' gate capacitance and discharge only with the 0.5 pA replica current, so for about a second after power-up the pseudo-resistors are far above their final resistance, not below it.

## Attempt

The startsound bench powers the whole channel up with a 40 mV peak tone from time zero and the sequencer's reset released at its peak (135 us), and prints the differential output averaged over the period from 2 to 3 ms. With the present design it reads 334.5, 377.8 and 423.5 mV at slow, tt and fast.

A first attempt added a boost to rdo_bias on a new sequencer output, PR_FAST, high from RST_N until DONE. While it is high, four units copy the 25 nA line into IPR and the pseudo-resistors drop to about 0.4 Gohm. When it falls, a 1.2 pF capacitor charged by 82 pA releases the boost so that it decays by e about every 0.6 ms. With it the bench read 3.0, 12.3 and 32.3 mV at slow, tt and fast. The ramp was still running when the selftest bench started its test at 252 us, so the steps fell from 398.7 mV to 382.5 and 388.6 mV at tt, and the tone gain at 2 ms moved by 0.17 dB. The attempt was not adopted.

## Fix

Open. The residual comes from how fast the high-pass corner sweeps past the tone: a ramp slow enough for a few mV lasts several ms, so DONE must wait for the ramp to end, which needs a time base that runs without CLK or a clocked wait of about 3 ms in the sequencer. The startsound bench stays in the configuration and prints its figure without a row until the part is built.
