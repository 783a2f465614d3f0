# Standard-VT pfets in the analog bias

## Failure

In the first operating point of rdo_amp at tt, 1.8 V and 27 C, both outputs sat at 0.1 V and the input nodes at 0.64 V. The folding sources delivered 10.3 uA instead of 12 uA, below the least current the sinks could be set to, so the output branches starved.

## Cause

The folding sources and the bias diode were pfet_01v8. Its threshold is close to 1 V (0.1 uA per square needs 1.03 V of gate drive at tt, W=10 L=2), so the diode carried 2 uA at 1.23 V of gate drive and the sources sat in triode with 0.2 V across them. At slow and 1.5 V they cannot work at all.

## Fix

Every pfet that carries analog current is now pfet_01v8_lvt (0.1 uA per square at 0.48 V). The standard pfet stays in the logic inverters and in the pseudo-resistor path, where its high threshold is wanted.
