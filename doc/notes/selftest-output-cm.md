# Output common mode at the self-test strobes

## Failure

The selftest bench read an output common-mode error of 22.0 mV at fast (extracted core, nominal run), against the project's 25 mV row selftest_cm. The four strobes read -20.4, -19.9, -22.0 and -21.4 mV, so the error has the same sign and nearly the same size in both modes and for both polarities.

## Cause

An error that is the same for both polarities and both modes points away from the injection charge and the switch feedthrough, which would change sign with the step or with the segment count. Two static parts were found, in a copy of the stab deck at fast with the loops closed.

- At rest the output common mode already sits 8.7 mV below VCM. XM9 of rdo_cmfb runs with its drain at CMC (0.92 V) and XM7 with its drain at SENSE (1.46 V) at 1.95 V, so channel-length modulation makes the CMC current more than four times the sense current, and the sinks pull the outputs down.
- The rest grows with the differential swing. When a difference pair of the CMFB takes a large input, its tail node follows the higher gate, and the tail sources at 0.17 V of drain voltage no longer carry equal currents. The sum into SENSE then rises with the square of the swing. A DC current forced between the inputs gave -40 mV of common-mode error at 1.5 V of differential output.

The bandwidth of the CMFB loop plays no part at the strobes, because the loop settles within a microsecond and the strobe comes at least 2 us after the injection.

## Fix

XM7 and XM8 were narrowed to W=0.7 L=2, with XM9 four fingers of XM7, for the phase margin of the common-mode loop (see the note on that margin). The larger Vov of the narrow mirror makes the drain-voltage difference a smaller share of its current. The nominal selftest bench at fast on the extracted core now reads -10.0, -9.6, -11.6 and -11.2 mV at the strobes, so selftest_cm is 11.6 mV.

| Attempt | XM7, XM8 | XM9 | selftest_cm at fast | Source |
|---|---|---|---|---|
| Before | W=2 L=2 | W=8 L=2 | 22.0 mV | extracted |
| Shorter mirror | W=1.5 L=1.5 | W=6 L=1.5 | 29.9 mV | extracted |
| Narrow mirror | W=0.7 L=2 | W=2.8 L=2 | 11.6 mV | extracted |

The figures come from `signoff sim signoff/readout.toml selftest --corner fast --samples 0`. The tail sources were left as they are. A longer tail would need a diode of the same length in rdo_bias to keep the tail ratio, and its effect was not measured.
