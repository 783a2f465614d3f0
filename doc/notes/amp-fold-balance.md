# Folded-branch balance and the CMFB range

## Failure

With the folding sources fixed, the outputs still collapsed (0.04 to 0.6 V) while the input pair and the sources conducted. The output branches needed 3.6 uA, and the CMFB could not set the sinks below 3.6 uA.

## Cause

The branch current is the difference of two mirrored currents, 12 uA from each folding source less 6 uA into each input device. Mirror errors of 10 to 17 % in opposite directions (drain-voltage mismatch in the L=2 mirrors and unequal finger widths between the single-finger diodes and the wide tail) moved the branch current from 6 uA to 3.7 uA. The CMFB held a fixed 1.5 uA in its CMC diode, which set a floor of 60 % of nominal on the sinks.

## Fix

The tail and the folding sources are drawn as fingers of their reference diodes (nf=12 and nf=6), the folding reference diode has a cascode at the OTA's cascode density, and the CMC diode carries the sense copy alone, so the sinks range from zero to twice nominal. The CMFB pairs run in weak inversion for gm. At tt the output common mode is now 16 mV below VCM (from the scratch operating point of the amplifier alone).

Note that these figures come from plain ngspice runs without the sign-off command's start-up file (ngbehavior=hsa), which moves the operating point. The op bench under the sign-off command reads the output common mode 61 mV above VCM at tt and 74 mV above it at slow.
