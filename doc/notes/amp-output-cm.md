# Output common mode 60 mV above VCM

## Failure

In the channel bench at tt the output common mode sits 60.6 mV above VCM from the release of AMP_RST to the end of the run, so the channel never meets the start-up band of 10 mV and prints `startup_ms = 999`. The differential output is settled at once (`diff_settle_ms = 0`).

The amplifier alone shows the same offset. An operating point of rdo_refdiv, rdo_bias and rdo_amp at tt, high mode and trim code 8, with the sensor and loads of the testbench conditions, gives the following levels.

| Simulator settings | VCM | INP, INN | OUTP, OUTN |
|---|---|---|---|
| As signoff runs every deck (its run-folder `.spiceinit`, with `ngbehavior=hsa`) | 0.7997 V | 0.8308 V | 0.8610 V |
| Plain ngspice with the kit's `.lib` and no `.spiceinit` | 0.7997 V | 0.7885 V | 0.7843 V |

## Cause

The offset comes from the charge amplifier's common-mode loop, and its size depends on the simulator settings. A check of the amplifier in plain ngspice (-15 mV) does not show what the sign-off runs see (+61 mV).

## Fix

Not fixed yet. The common-mode loop of rdo_amp must hold the outputs within 10 mV of VCM under the settings that signoff uses. Simulate blocks with `SPICE_USERINIT_DIR` pointing at a copy of the `.spiceinit` that signoff writes into its run folder (under `build/signoff/`), so that block checks and sign-off runs agree.
