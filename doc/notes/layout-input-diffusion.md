# Input diffusion and input neighbours of the drawn core

## What failed

On the first extracted core, the untrimmed offset over 40 mismatch samples at slow 70 C reached -45.3 and -53.1 mV against 30 mV (sigma 18.5 mV, where the schematic gives 6.6 mV). A scratch .ac run at slow with 1 V on VDD also gave -5 dB from the supply to the differential output, -25 dB referred to the input.

## Cause

The reset switch and the input pseudo-resistor unit were drawn as two generated devices, each with its own ring and a full diffusion on the input, so each input carried 0.29 um2 of p+ in the VCM well where the schematic assumes one shared diffusion of 0.14 um2. At 70 C that junction's conductance competes with the pseudo-resistor, so the DC loop multiplies the OTA offset by about 12 instead of about 4. A run with only the four input junctions set to the schematic's size gave -15.3 to 9.0 and -17.6 to 17.3 mV.

The input tracks ran VSS, INP, VCM, INN, VDD, so INN alone had VDD beside it (53 fF), and supply ripple reached the output as a differential signal.

## Fix

Both pfets of each input are generated without rings and overlapped on one input column, with well taps at both ends (one tap alone left the switch more than 15 um from it, against LU.3). The extracted input junction is now 0.145 um2, and the 70 C offset reads -7.8 to 14.2 and -12.7 to 29.97 mV in CI. The input tracks run VSS, INP, VCM, INN, VSS in every row that holds them, with a second VSS track, and the same supply deck gives -55 dB at the output (-75 dB at the input).
