# Self-test step below the window at slow

## Failure

In the selftest bench at slow (ss, 1.5 V, 0 C, cap high) the differential output at the strobe is 341.5 mV in high mode and 343.3 mV in low mode, below the 356.5 mV edge of the window. At tt it is 389.3 mV and at fast 388.9 mV, against the nominal 400 mV.

## Cause

Not found yet. The step is 2 Cinj Vstep / Cf at the mid code, and Cinj and the fixed part of Cf are both MIM capacitors, so the cap corner alone should not move it. The trim array's vpp capacitors, which do not follow the MIM corner, the switch charge of rdo_inj at 1.5 V and the loop gain at slow are the parts left to check.

## Fix

Open. The selftest bench prints the four steps (`step_hi_pos_mv`, `step_hi_neg_mv`, `step_lo_pos_mv`, `step_lo_neg_mv`) at every corner and in every mismatch sample.
