# Loop-gain figures without the kit's compatibility mode

## Failure

The stability script, run by hand from a folder of its own, gave a common-mode phase margin of 23 degrees and a differential loop gain 8 dB higher than the same deck run beside the other benches, which gave 44 degrees.

## Cause

The sky130 models need `set ngbehavior=hsa` in the start-up file. The hand run had no `.spiceinit`, so the models were read differently and the figures were wrong without any error.

## Fix

Run by hand, the script writes a `.spiceinit` with the same settings as the sign-off runs into its run folder. Under signoff it keeps the start-up file that signoff provides.
