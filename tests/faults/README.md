# Planted faults

Each patch here is a deliberate test bug. The faults check of `signoff run` applies it with `patch -p1` to a copy of the project, runs the entry's build (`make extract` for the patches that touch the core, so the layout and its netlist are drawn again from the patched script), reruns the check or row named in its `[[fault]]` entry, and expects it to fail. The product never carries these patches, and no switch in the design selects them.

| Patch | Slip | Row that must fail | Figure with the fault |
|---|---|---|---|
| seq_swap_dropped.patch | rdo_seq judges CMP_LO and CMP_HI without the XOR with REF_SWAP | logic_bench | 19 failed checks |
| refdiv_low_tap.patch | the straight VTLP gate of rdo_refdiv is drawn from TAPHP | wcomp_trip_lo | 46.15 mV at every corner |
| amp_cf_unit.patch | the MIM unit of the feedback array is drawn 2.83 um square, in the layout and the schematic | gain_hi | 17.39 dB at slow, 18.77 dB at tt (19.80 dB at fast, where the trim still reaches) |
| layout_pr_well.patch | the n-well of the output pseudo-resistor unit XPBP is tied to VCM in the layout | lvs of signoff/amp.toml | OUTN lacks one pfet body, VCM has one more |

The amplifier fault also moves the model's figures. The model bench takes Cf by simulating the extracted block, so the model's mid-code gain falls with the transistors' (12.98 dB at slow and 14.37 dB at tt, within 0.006 dB of the transistors, from `signoff sim` runs of the ac and model benches on a patched copy).

To try a fault by hand, copy the project, apply the patch in the copy and run the row's bench there, for example:

```
patch -p1 < tests/faults/amp_cf_unit.patch
make extract
signoff sim signoff/readout.toml ac --corner slow
```

A patch that no longer applies fails the faults check. After you edit the lines that a patch changes, rebuild it against the new text.
