# Trim bits built of one MIM unit

## What failed

The first drawing of rdo_amp failed LVS. The layout had no device for the four vpp capacitors of trim bits 0 and 1, and their nets stayed unmatched. The 0.8 fF vpp cell (cap_vpp_01p8x01p8_m1m2_noshield) of the schematic could not be drawn at all, because the kit has a model for it but no layout.

## Cause

The kit's vpp capacitors are fixed cells. Magic reports them as devices only while the cell stays a subcell, from its property in the kit's .mag. The sign-off flattens the GDS before it extracts, so the cell's metal fingers become wiring and the capacitor becomes a parasitic between two nets. The kit's smallest MIM (2 um square, 9.5 fF) is larger than the bits that the vpp cells made.

## Fix

Every capacitor of the feedback path is now one 2 um MIM unit. The fixed part is six units on each side, bit 3 four units, bit 2 two, bit 1 one, and bit 0 two units in series. The series node of bit 0 is reset to VCM with the inputs by a standard-VT pfet in the VCM well, which also gives it a DC path for the operating point. The mid code is ten units plus the wiring between the inputs and the outputs, which the extraction adds (about 6 to 7 fF). The 30 units of both sides and six dummies form one 6 by 6 common-centroid array.

The two units of bit 0 sit side by side in one row of the array, with their reset switch at the row's end, so the series node has about 8 fF of wiring. In a first drawing it ran the whole array as a shield track and gathered 127 fF, which cut the bit to a third of its value.

The trim step is now one bit-0 step of about 4.6 % of the mid code, against the 2.5 % of the first plan. On the extracted core at tt the step is 0.60 dB near code 0 and about 0.4 dB around the mid code, and the code range spans about 0.63 to 1.33 of the mid code. No row judges the step. The gain benches search the code as before, and they land within 0.2 dB of 20 dB.
