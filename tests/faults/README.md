# Planted faults

Each patch here is a deliberate test bug. The faults check of `signoff run` applies it with `patch -p1` to a copy of the project, reruns the row named in its `[[fault]]` entry at every corner, and expects that row to fail. The product never carries these patches, and no switch in the design selects them.

| Patch | Slip | Row that must fail | Figure with the fault |
|---|---|---|---|
| seq_swap_dropped.patch | rdo_seq judges CMP_LO and CMP_HI without the XOR with REF_SWAP | logic_bench | 19 failed checks |
| refdiv_low_tap.patch | the straight VTLP gate of rdo_refdiv is drawn from TAPHP | wcomp_trip_lo | 46.15 mV at every corner |
| amp_cf_mid_code.patch | both fixed feedback capacitors of rdo_amp are drawn at 100 fF | gain_hi | 18.79 dB at slow |

The amplifier fault also moves the model's figures. The model bench reads the fixed Cf from the netlist under test, so the model's mid-code gain falls with the transistors' by 1.3 to 1.4 dB (19.76 to 18.39 dB at tt, 18.51 to 17.16 dB at slow, 21.07 to 19.68 dB at fast, from `signoff sim` runs of the ac and model benches on a patched copy).

To try a fault by hand, copy the project, apply the patch in the copy and run the row's bench there, for example:

```
patch -p1 < tests/faults/amp_cf_mid_code.patch
signoff sim signoff/readout.toml ac --corner slow
```

A patch that no longer applies fails the faults check. After you edit the lines that a patch changes, rebuild it against the new text.
