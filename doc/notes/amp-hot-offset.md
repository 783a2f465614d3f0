# Offset at 70 C

## Failure

The mc testbench at slow, 1.5 V and 70 C over its 40 samples read an untrimmed output offset of -7.8 to +14.2 mV in high mode and -12.7 to +29.97 mV in low mode (sigma 4.7 and 7.9 mV) on the extracted core of commit 202dd8c, against 30 mV (`signoff sim signoff/readout.toml mc --corner slow --at temp=70 --samples 40 -j 2`). At 0 C the same samples stay within 4.7 mV. Every change of the netlist draws new samples, so a change elsewhere could have turned the row red.

## Cause

The OTA's own offset is multiplied at 70 C. In the worst sample (28, low mode) the inputs sit 4.3 mV apart, while the output reads 30 mV, a gain of about 7. The middle nodes show where it comes from: MIDP sits 25 mV further from VCM than INP, so the input unit carries a DC current.

That current is the leakage of the diffusion on INP into its VCM well. INP sits a few mV from VCM, and the shared diffusion of the reset switch and the input unit then leaks 3.6 fA on each device at slow 70 C, mostly through the gate-edge sidewall, which scales with W and not with the drawn diffusion. The input unit limits its current in this direction at about 12 to 20 fA at slow 70 C, so the leakage nearly saturates it and the voltage across it grows steeply. A difference of a few mV between INP and INN changes both leakages, and the mismatch of the two input units (about 20 mV of threshold in sample 28, from the ratio of their currents) does the rest. The output common mode of that sample is 28 mV below VCM because of the CMFB's mismatch, but tying the input-side wells to the ideal output common mode left the offset at 29.6 mV, so the common mode is not the cause.

The output unit barely matters here. At 70 C its MIDP diffusion in the output's well conducts about 2 pS, more than its channel.

## Attempts

Attempts 1 to 5 are scratch operating points of sample 28 (29.97 mV in low mode, 14.2 mV in high mode) at slow 70 C on the extracted core of 202dd8c, with the device changed in the extracted netlist. Attempts 6 and 7 are the full mc testbench on a new extraction, so they draw new samples.

| Attempt | Change | Offset, low mode | Offset, high mode | Kept |
|---|---|---|---|---|
| 1 | Area and perimeter of the INP diffusions set to zero (analysis only) | 20.1 mV | 9.9 mV | no |
| 2 | Input unit W=1, output unit L=10 or L=20 | 24.2 mV | 11.0 mV | no |
| 3 | Reset switches W=0.42 | 32.7 mV | 15.3 mV | no |
| 4 | Input-side wells tied to the ideal output common mode | 29.6 mV | 11.5 mV | no |
| 5 | Input replica XGA1 of four, five or six unit fingers in place of eight | 18.3, 21.3 and 24.3 mV | 9.0, 10.4 and 11.7 mV | four |
| 6 | Attempt 5 with four fingers, drawn and extracted with the n cascodes of the THD note's attempt 2 (commit 5df61a2), 40 samples | -8.8 to +9.3 mV (sigma 4.7) | -8.9 to +8.0 mV (sigma 3.8) | replaced by 7 |
| 7 | Attempt 6 with the n cascodes back at W=8 L=2 (commit aff946e), 40 samples | -9.5 to +7.9 mV (sigma 4.1) | -7.9 to +6.0 mV (sigma 3.2) | yes |

Attempt 1 shows that a smaller drawn diffusion cannot help, because the gate-edge part remains. A wider input unit (attempt 2) raises its current and its gate-edge leakage together, so it gains little.

## Fix

The input replica XGA1 has four unit fingers in place of eight, so the input unit carries twice the current of the output unit at every corner and temperature, while its leakage stays the same. Over the 40 samples at slow 70 C the offset now reads -7.9 to +6.0 mV in high mode and -9.5 to +7.9 mV in low mode, and at slow 0 C -2.9 to +2.2 mV and -3.8 to +3.0 mV (run `build/r4_mc` of commit aff946e, extracted).

The path's resistance falls with the input unit's resistance. At 70 C the output unit is already held low by its junction, so the path roughly halves there, and pr_swing loses most of its margin at fast.

| Row | CI run of fad5073 | Commit aff946e, run `build/r4_op` |
|---|---|---|
| pr_max at tt, 0 and 70 C | 4.4, 2.8 Tohm | 2.9, 1.41 Tohm |
| pr_max at slow, 0 and 70 C | 5.1, 2.8 Tohm | 3.5, 1.46 Tohm |
| pr_max at fast, 0 and 70 C | 3.4, 2.6 Tohm | 2.3, 1.31 Tohm |
| pr_swing at fast (70 C) | 2.0 Tohm | 1.24 Tohm |
| f_low at fast | 0.61 Hz | 1.18 Hz (run `build/r4_small`) |

Every figure in the table is extracted. The noise rows do not move, because `.noise` leaves the pseudo-resistors' own noise out. By the hand estimate of the note on pseudo-resistor noise, the path at 1.31 Tohm adds 1.5 uVrms at fast in place of 1.1 uVrms, which takes noise_hi there from about 9.39 to 9.45 uVrms in quadrature with the bench's 9.33 uVrms.

A replica of five fingers would keep more of pr_swing's margin at the cost of some offset margin (attempt 5).
