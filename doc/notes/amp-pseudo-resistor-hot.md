# Pseudo-resistors at 70 C

## Failure

The mc bench at slow, 1.5 V and 70 C over the 40 samples (`signoff sim signoff/readout.toml mc --corner slow --at temp=70 --samples 8`, schematic) read an untrimmed output offset of -367 to +423 mV in high mode and -502 to +347 mV in low mode on its first 8 samples. At slow 0 C the same samples read a few millivolts.

## Cause

Two effects stacked up at the hot end.

- The replicas ran at 0.5 pA, and the drain junction of each 32-unit replica leaked about 0.13 pA into its gate node at 70 C. The pseudo-resistors therefore read 100 to 500 Tohm at the hot corners.
- Every p+ diffusion of the input half sat in the VCM well. At 70 C a standard-VT pfet diffusion has a zero-bias junction conductance of about 1.3 pS for each um of sidewall that is not a gate edge (1.76 pS a unit in the operating point of sample 8), larger than the channel of a unit (0.9 pS). A conductance g from the input side to a fixed node divides the DC feedback, so the OTA offset reaches the output multiplied by 1 + g R. With R in the hundreds of Tohm that factor was in the hundreds.

## Attempts

| Attempt | Change | Figures at slow 70 C, 40 samples unless noted | Kept |
|---|---|---|---|
| 1 | Pseudo-resistor line raised four times (2 pA) | 8 samples: offsets -65 to +256 mV (high), -61 to +183 mV (low), path 8.8 to 76 Tohm | no |
| 2 | One input unit and one output unit per side, gates set by a replica, follower and diode network at picoamps, shared diffusions on INP and MIDP | offsets -6.3 to +6.0 mV and -9.1 to +9.2 mV, but the path read 0.95 Tohm at fast, below its bound | no |
| 3 | As 2, path raised to 2.5 to 3.5 Tohm, output unit in the VCM well | offsets -22.7 to +18.5 mV and -39.9 to +33.4 mV, least path resistance over the swing 0.67 Tohm, THD -63.9 dB | no |
| 4 | As 2, output unit back in the output's well, input unit W=0.5 L=10 | offsets -10.0 to +10.3 mV and -15.0 to +11.9 mV, THD -63.3 dB, least path resistance 1.22 Tohm | yes |

Attempt 3 removed a third harmonic that attempt 2 had at 70 C (-59.0 dB at slow 70 C). The output unit's MIDP diffusion in the output's well clamps MIDP to OUTN at the negative peaks, and the clipped swing of MIDP reaches INP through the input unit's drain-source capacitance (about 7 fF for W=1 L=20 in weak inversion). With the output unit in the VCM well its body effect lowered the least resistance over the swing to 0.67 Tohm and raised the offset spread, so attempt 4 keeps the output's well and shortens the input unit instead, which cuts that capacitance by about four.

## Fix

Each side has one input unit (W=0.5 L=10, VCM well) and one output unit (W=0.5 L=10, in the output's well). The reset switch and the input unit share one contacted diffusion on INP, and a dummy closes MIDP, so the input side has two short diffusions of about 0.56 um of sidewall each.

Each gate line comes from its own network: a replica of eight unit fingers at I1 = 41 pA, a follower of eight W=0.5 L=20 fingers at 3 nA and a diode of ten such fingers at 41 pA, so nothing in the network runs below 41 pA. The follower and diode need that width to stay in weak inversion at 3 nA. Smaller followers (W=4 L=2, W=2 L=4, W=8 L=8, one W=1 L=20 unit) moved into moderate inversion and spread the path over 4 to 9 times between the slow and fast corners. The follower was first four W=1 L=20 units, but a standard-VT pfet of W=1 and L of 8 to 20 stops ngspice with a negative Pclm in the kit's own library at ss and ss_mm, so it is built of W=0.5 fingers. Each group of boost copies reaches its node through an L=1 switch on the drain side, so the copies' junctions leave the node once the boost has ended.

The op bench (schematic) reads the path at 3.7, 4.9 and 2.5 Tohm at tt, slow and fast, and at 2.6, 2.7 and 2.5 Tohm at 70 C. Over the 40 samples at slow 70 C the offsets read -11.8 to +9.8 mV in high mode and -15.3 to +16.1 mV in low mode, and THD at slow 70 C reads -62.7 dB (`signoff sim signoff/readout.toml mc thd --corner slow --at temp=70 --samples 40`, schematic). gmin of 1e-15 and 1e-16 S give the same path within 0.4 %.

The input network's replica now has four unit fingers, which halves the input unit's resistance (see the note on the offset at 70 C).
