# Low-mode supply current

## Failure

The idd bench read 38.2 uA in low mode at tt against the 40 uA row idd_lo, within 5 % of its limit. The budget of the architecture gives 36 uA.

## Cause

In low mode segment A takes 24 uA, the CMFB 6 uA and the references about 8 uA. The P line of rdo_bias ran at 2 uA, two unit copies of IREF into a diode of two folding-source fingers, although one finger at 1 uA sets the same VBPA. Segment A and the CMFB were left alone, because their currents set noise_lo, noise_hi and the common-mode phase margin.

## Fix

The P line now runs at 1 uA: one nfet unit copy, a diode of one folding-source finger and a cascode of half the width, so the current density and VBPA are as before. rdo_bias is not drawn yet, so the change needs no layout.

| Figure at tt | Before | After |
|---|---|---|
| idd_lo | 38.22 uA | 37.16 uA |
| idd_hi | 63.37 uA | 62.33 uA |

The figures come from `signoff sim signoff/readout.toml idd --corner tt` on the extracted core, and the after column includes the change of the CMFB mirror, which keeps its currents. noise_hi and noise_lo at fast read 9.34 and 12.98 uVrms after the change (9.33 and 12.9 before), from the noise bench.

The 37 uA aim is missed by 0.16 uA. The next candidates are the comparator bias line VBNC (1 uA), which flows while the comparators are idle, and the cascode lines VCASP and VCASN (1 uA each). Gating VBNC with CMP_EN needs a new port on rdo_bias and on readout, and it was not tried.
