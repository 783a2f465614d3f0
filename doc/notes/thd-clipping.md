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

## THD at slow 70 C after extraction

THD at slow 70 C read -62.6 dB in high mode and -63.5 dB in low mode on the extracted core of commit 202dd8c, against -65 dB sought for margin (thd bench, `signoff sim signoff/readout.toml thd --corner slow -j 2`). At 0 C it read -71.0 and -71.5 dB.

### Cause

The third harmonic at 70 C comes from the OTA, not from the pseudo-resistor path. With both pseudo-resistor units of each side replaced by linear 1.5 Tohm resistors in a scratch copy of the thd deck, THD stays at -62.5 dB, while the swing of MIDP itself is badly clipped (its third harmonic is 2.1 mV). The olg testbench at slow 70 C gives 72.3 dB at rest and 62.6 dB with the outputs 0.2 V a side, against 72.9 and 69.3 dB at 0 C. At the low output peak the n cascode of that side (XM8 or XM9) keeps only 17 mV above its Vdsat and its output conductance rises tenfold. The p cascode of the high output keeps 100 mV but its conductance still rises fourfold.

Note that a scratch deck copied out of a run folder must keep the parameter lines that signoff appends after `.endc`. Without them the deck's own `.param vdd=1.8` stands and the bench runs at 1.8 V.

### Attempts

Each THD figure is high mode, then low mode, at slow 70 C. Attempts 1, 3, 4 and 5 are scratch runs of the thd deck on an extracted core with the devices changed in the extracted netlist.

| Attempt | Change | THD at slow 70 C | Other effect | Kept |
|---|---|---|---|---|
| 1 | Pseudo-resistor units replaced by linear resistors (analysis only) | -62.5 dB | | no |
| 2 | n cascodes W=16 L=1 nf=4 in place of W=8 L=2 (commit 5df61a2) | -64.1, -65.0 dB (extracted, run `build/r1_thd`) | olg at 0.2 V a side 64.3 dB; noise_hi at fast 9.88 uVrms in place of 9.33 (run `build/r2_small`) | no |
| 3 | Attempt 2 with VCASN lowered by a shorter XRCN in rdo_bias (L=160 or L=140) | -64.9, -65.8 dB and -64.9, -65.9 dB | | no, rdo_bias is outside this change |
| 4 | Attempt 2 with p cascodes W=72 or W=96 L=3 | -64.5, -65.5 dB and -64.3, -65.5 dB | olg at 0.2 V a side 65.3 dB (W=96) | no |
| 5 | n cascodes W=16 L=2 or W=24 L=1.5 | -63.7, -64.6 dB for both | noise_hi at fast 9.76 and 9.97 uVrms | no |

Longer or narrower n cascodes (L=3, L=4, W=4, W=6) lowered the gain at the swing to 58 to 61 dB, because the cascode's margin above Vdsat stays near 10 to 20 mV whatever its size, while the sink loses headroom. A wider cascode leaves the sink 0.1 V above its Vdsat, and that margin can only be used by a lower VCASN, which is set in rdo_bias. Every wider n cascode also raised noise_hi at fast by 0.4 to 0.6 uVrms, which the noise row's margin was not to lose, so none was kept.

### Result

The n cascodes stay at W=8 L=2. THD reads -62.5 dB (high mode) and -63.4 dB (low mode) at slow 70 C, and -69.9 and -70.3 dB at 0 C (run `build/r4_thd` of commit aff946e, extracted), so the aim of -65 dB is not met. The third harmonic at 70 C comes from the n cascodes' lack of headroom at the low output peak. A VCASN lower by 27 to 49 mV with the cascodes of attempt 2 reaches -64.9 dB, and the noise that the wider cascodes add at fast must then be found and removed.
