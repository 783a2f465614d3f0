# THD far above -60 dB

## Failure

The thd testbench trims the gain, sizes the sensor tone for 0.8 Vpp differential output from the .ac gain at that code, runs three periods of 1 kHz and takes harmonics 2 to 9 over the last two.

| Corner | Trim code | THD high mode | THD low mode | Output reached |
|---|---|---|---|---|
| tt, 1.8 V, 0 C | 7 | -54.6 dB | -55.0 dB | 0.796 Vpp |
| tt, 1.8 V, 70 C | 7 | -48.4 dB | -48.9 dB | 0.793 Vpp |
| slow, 1.5 V, 0 C | 1 | -27.4 dB | -27.6 dB | 0.718 Vpp |
| slow, 1.5 V, 70 C | 1 | -25.5 dB | -25.7 dB | 0.680 Vpp |

The limit is -60 dB at slow 1.5 V, at 0 and 70 C.

## Cause

The output clips at slow 1.5 V, so the output never reaches 0.8 Vpp. The open-loop gain at 0.2 V a side is 24 dB there, and the output common mode has risen by about 0.22 V (see the note on the open-loop gain). The tt figures were checked with reltol 1e-5 and half the time step, and they moved by less than 0.01 dB, so the distortion is the circuit's.

## Fix

The output common mode now holds within a few mV of VCM over the swing (linear CMFB, see the note on the output common mode), the folding sources have more drain voltage and less saturation voltage, and the OTA's gain at rest is about 75 dB. THD at slow 1.5 V is now -70.9 dB (high mode) and -72.0 dB (low mode) at 0 C, and -60.4 and -61.6 dB at 70 C, with 0.80 Vpp at the output (thd bench, `signoff sim`). The margin at 70 C is 0.4 dB.
