# Mode step over mismatch

`make modestep-mc` runs the modestep bench over 40 fixed-seed mismatch samples at slow (1.5 V, 0 C), through `records/modestep-mc.toml`. Its row mc_mode_step is a stretch row that gates nothing, and the run lies outside CI because it takes about 45 CPU minutes.

The run at commit 41cc086 (schematic) gave these figures.

| Figure | Without mismatch | 40 samples |
|---|---|---|
| Differential step at a mode change | 0.0003 mV | 1.2 to 56.5 mV, sigma 12.2 mV |
| Settling to the new level | 0.025 ms | 0.024 to 0.044 ms |
| Samples over the 10 mV stretch limit | | 26 of 40 |

With mismatch, switching segment B moves the OTA's offset by half the two segments' offset difference, and the new level then decays only with the pseudo-resistors' time constant (seconds). The spread agrees with the 16 mV sigma that the plan expects. The stretch rows mode_step and mode_settle are judged without mismatch and are met.
