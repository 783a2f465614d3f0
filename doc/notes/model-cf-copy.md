# Model feedback capacitance taken from copies

## What failed

With both fixed feedback capacitors of rdo_amp drawn at 100 fF in place of 80 fF (the planted fault amp_cf_mid_code), the model's parameter cf stayed at the mid-code value of the kit's capacitors. The transistor gain at the mid code fell by 1.5 to 1.6 dB, and the model followed it in high mode. In low mode the model missed by 0.206 dB at fast, against the 0.2 dB row, and by less than 0.02 dB at tt and slow.

## Cause

The block-run deck of the model (model/rdo_amp_params.spice) measures cf on its own instances of cap_mim_m3_1, written with the sizes of rdo_amp (W=6.17 plus the 20 fF bit), not on the capacitors inside rdo_amp. A change of size in rdo_amp therefore does not reach cf. The input capacitance cx, which the deck derives from the high-mode gain with the stale cf, absorbs the error in high mode and is applied to both modes.

## Fix

The model bench first read the sizes of the fixed Cf and of the 20 fF bit from rdo_amp in the netlist under test. That broke once the core was drawn, because the extracted netlist has neither instance. The block-run deck now holds a second rdo_amp at the mid code with its own bias, biased at the DC levels of the first one. Its inputs sit on 0 V sources, an AC source drives the opposite output, and Cf is the imaginary part of the input current at 1 kHz over the angular frequency. The figure includes every device and wire between the input and the output, and nothing is read by name. On the schematic it differs from the sum of the two capacitors by 0.05 fF, mostly from the pseudo-resistor's input unit.
