# Self-test step below the window at slow

## Failure

In the selftest bench at slow (ss, 1.5 V, 0 C, cap high) the differential output at the strobe is 341.5 mV in high mode and 343.3 mV in low mode, below the 356.5 mV edge of the window. At tt it is 389.3 mV and at fast 388.9 mV, against the nominal 400 mV.

## Cause

The step is lost in the OTA, not in the injector or the capacitor ratio. The mid code is the 80 fF fixed MIM with the 20 fF MIM bit, so Cf has nearly the same area and perimeter as the two 50 fF injection capacitors, and the ratio tracks at every cap corner. The plates reach 0.9996 V and 0.5998 V, so the injected step is the full 0.4 V. Both polarities lose the same amount, so the reset release adds no offset worth counting.

The output common mode rises from 73 mV above VCM at rest to 196 mV above it during the step (see the note on the high-edge comparator). The upper output then reaches 1.167 V, where the pfet output cascode of rdo_ota has 0.09 V across it (fold node 1.256 V, cascode gate 0.415 V) and leaves saturation. The input then carries 3.6 mV of differential error, an open-loop gain of about 40 dB, and with the input node at about 20 times Cf that error is of the order of the 58 mV that the step loses.

With the common mode held at VCM by a linear stand-in for rdo_cmfb in a scratch run, the same channel gives 388.9 mV at slow.

## Fix

The fix belongs in rdo_amp. Besides the common-mode limit in the note on the high-edge comparator, the OTA must keep an open-loop gain of at least 56 dB with each output 0.225 V from VCM at slow 1.5 V. The step then loses at most 12 mV to finite gain, which is its share of the error budget. The olg_swing row (70 dB at 0.2 V a side) covers this once it is met.

The common-mode loop was rebuilt with strong-inversion sense pairs and degenerated sinks (see the note on the output common mode). The largest common-mode error at the strobes is now 12.2, 4.5 and 15.0 mV at tt, slow and fast, the steps are 398.7, 399.3 and 396.9 mV in high mode, and the self-test passes at every corner and in all 40 mismatch samples at slow (selftest bench, `signoff sim`).
