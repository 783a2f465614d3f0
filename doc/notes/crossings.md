# Crossings of the corner ranges

The three locked corners move process, supply, temperature and the passives together. Slow is ss at 1.5 V and 0 C with res and cap high, and fast is ff at 1.95 V and 70 C with res and cap low. The crossings take these ranges apart, so a block that depends on one of them alone meets its own worst case. Each block's shortest bench was run once at each crossing, on the schematic and outside CI. Every row held at every crossing, and no block stopped working.

| Crossing | Process | Supply | Temperature | res and cap |
|---|---|---|---|---|
| Fast and hot at low supply | ff | 1.5 V | 70 C | low |
| Slow and hot at high supply | ss | 1.95 V | 70 C | high |
| Slow and hot at low supply | ss | 1.5 V | 70 C | high |
| Fast and cold | ff | 1.95 V | 0 C | low |
| Slow transistors, low passives | ss | 1.5 V | 0 C | low |
| Fast transistors, high passives | ff | 1.95 V | 70 C | high |

The figures below come from the schematics of commit 41cc086, with no mismatch samples. Each is from one `signoff sim` run of one bench at one crossing.

## Running a crossing

`make crossings` runs the whole set below and prints each bench's rows. It uses `records/crossings.toml`, which includes signoff/readout.toml and adds the two corners of passives against transistors, because `--at` can set the supply and the temperature but not res and cap. The file lies outside signoff/, because `make test` signs off every configuration there. To run one bench at one crossing, pass both `--at vdd` and `--at temp`, because the wcomp rows carry their own supply of 1.5 V and would otherwise keep it:

```
signoff sim signoff/readout.toml selftest --corner fast --at vdd=1.5 --at temp=70 -j 1 --samples 0 --out build/records/crossings/selftest_fasthotlow
```

## Results

The limits are the specification's rows and the project's own rows. The low-frequency corner is a row at fast only, and it is shown here at every crossing against the same limit. The trim code must never be an end code (0 or 15), and the self-test steps are printed against the window of 356.5 to 448.8 mV.

### Fast and hot at low supply

| Bench | Figure | Value | Limit | State |
|---|---|---|---|---|
| wcomp | trip_lo_err_mv | 0.25 mV | at most 10 mV | met |
| wcomp | trip_hi_err_mv | 0.75 mV | at most 10 mV | met |
| ac | gain_hi_db | 20.07 dB | 19 to 21 dB | met |
| ac | gain_lo_db | 20.10 dB | 19 to 21 dB | met |
| ac | f_low_hz | 0.26 Hz | at most 100 Hz | met |
| ac | trim_code | 13 (0.068 dB off 20 dB) | not 0 or 15 | met |
| op | input_dev_mv | 0.49 mV | at most 50 mV | met |
| stab | pm_dm_hi_deg | 89.0 deg | at least 55 deg | met |
| stab | pm_dm_lo_deg | 89.7 deg | at least 55 deg | met |
| stab | pm_cm_hi_deg | 52.6 deg | at least 45 deg | met |
| stab | pm_cm_lo_deg | 67.6 deg | at least 45 deg | met |
| selftest | pass | 1 | 1 | met |
| selftest | step_cm_err_mv | 4.7 mV | at most 25 mV | met |
| selftest | steps | 384.0 to 384.7 mV | window | inside |
| channel | startup_ms | 0.135 ms | at most 2 ms | met |
| channel | tone_hi_db | 20.11 dB | 19 to 21 dB | met |
| channel | tone_lo_db | 20.11 dB | 19 to 21 dB | met |
| channel | trim_code | 13 | not 0 or 15 | met |

### Slow and hot at high supply

| Bench | Figure | Value | Limit | State |
|---|---|---|---|---|
| wcomp | trip_lo_err_mv | 0.25 mV | at most 10 mV | met |
| wcomp | trip_hi_err_mv | 0.25 mV | at most 10 mV | met |
| ac | gain_hi_db | 19.86 dB | 19 to 21 dB | met |
| ac | gain_lo_db | 19.86 dB | 19 to 21 dB | met |
| ac | f_low_hz | 0.0038 Hz | at most 100 Hz | met |
| ac | trim_code | 2 (0.138 dB off 20 dB) | not 0 or 15 | met |
| op | input_dev_mv | 0.012 mV | at most 50 mV | met |
| stab | pm_dm_hi_deg | 88.4 deg | at least 55 deg | met |
| stab | pm_dm_lo_deg | 89.2 deg | at least 55 deg | met |
| stab | pm_cm_hi_deg | 53.7 deg | at least 45 deg | met |
| stab | pm_cm_lo_deg | 66.3 deg | at least 45 deg | met |
| thd | thd_hi_db | -67.3 dB | at most -60 dB | met |
| thd | thd_lo_db | -68.0 dB | at most -60 dB | met |
| selftest | pass | 1 | 1 | met |
| selftest | step_cm_err_mv | 17.1 mV | at most 25 mV | met |
| selftest | steps | 389.9 to 390.1 mV | window | inside |

### Slow and hot at low supply

| Bench | Figure | Value | Limit | State |
|---|---|---|---|---|
| wcomp | trip_lo_err_mv | 0.25 mV | at most 10 mV | met |
| wcomp | trip_hi_err_mv | 0.75 mV | at most 10 mV | met |
| ac | gain_hi_db | 19.85 dB | 19 to 21 dB | met |
| ac | gain_lo_db | 19.85 dB | 19 to 21 dB | met |
| ac | f_low_hz | 0.0031 Hz | at most 100 Hz | met |
| ac | trim_code | 2 (0.155 dB off 20 dB) | not 0 or 15 | met |
| op | input_dev_mv | 0.018 mV | at most 50 mV | met |
| stab | pm_dm_hi_deg | 88.4 deg | at least 55 deg | met |
| stab | pm_dm_lo_deg | 89.2 deg | at least 55 deg | met |
| stab | pm_cm_hi_deg | 55.3 deg | at least 45 deg | met |
| stab | pm_cm_lo_deg | 67.7 deg | at least 45 deg | met |
| thd | thd_hi_db | -60.4 dB | at most -60 dB | met |
| thd | thd_lo_db | -61.6 dB | at most -60 dB | met |
| selftest | pass | 1 | 1 | met |
| selftest | step_cm_err_mv | 7.6 mV | at most 25 mV | met |
| selftest | steps | 388.6 to 388.9 mV | window | inside |

### Fast and cold

| Bench | Figure | Value | Limit | State |
|---|---|---|---|---|
| wcomp | trip_lo_err_mv | 0.25 mV | at most 10 mV | met |
| wcomp | trip_hi_err_mv | 0.75 mV | at most 10 mV | met |
| ac | gain_hi_db | 19.96 dB | 19 to 21 dB | met |
| ac | gain_lo_db | 19.97 dB | 19 to 21 dB | met |
| ac | f_low_hz | 0.31 Hz | at most 100 Hz | met |
| ac | trim_code | 14 (0.037 dB off 20 dB) | not 0 or 15 | met |
| op | input_dev_mv | 6.4 mV | at most 50 mV | met |
| stab | pm_dm_hi_deg | 88.9 deg | at least 55 deg | met |
| stab | pm_dm_lo_deg | 89.5 deg | at least 55 deg | met |
| stab | pm_cm_hi_deg | 49.7 deg | at least 45 deg | met |
| stab | pm_cm_lo_deg | 65.5 deg | at least 45 deg | met |
| selftest | pass | 1 | 1 | met |
| selftest | step_cm_err_mv | 4.9 mV | at most 25 mV | met |
| selftest | steps | 387.1 to 387.3 mV | window | inside |

### Slow transistors, low passives

| Bench | Figure | Value | Limit | State |
|---|---|---|---|---|
| wcomp | trip_lo_err_mv | 0.25 mV | at most 10 mV | met |
| wcomp | trip_hi_err_mv | 0.75 mV | at most 10 mV | met |
| ac | gain_hi_db | 19.97 dB | 19 to 21 dB | met |
| ac | gain_lo_db | 19.98 dB | 19 to 21 dB | met |
| ac | f_low_hz | 0.18 Hz | at most 100 Hz | met |
| ac | trim_code | 14 (0.027 dB off 20 dB) | not 0 or 15 | met |
| op | input_dev_mv | 8.7 mV | at most 50 mV | met |
| stab | pm_dm_hi_deg | 89.0 deg | at least 55 deg | met |
| stab | pm_dm_lo_deg | 89.5 deg | at least 55 deg | met |
| stab | pm_cm_hi_deg | 56.0 deg | at least 45 deg | met |
| stab | pm_cm_lo_deg | 68.9 deg | at least 45 deg | met |
| thd | thd_hi_db | -71.3 dB | at most -60 dB | met |
| thd | thd_lo_db | -72.5 dB | at most -60 dB | met |
| selftest | pass | 1 | 1 | met |
| selftest | step_cm_err_mv | 2.3 mV | at most 25 mV | met |
| selftest | steps | 387.1 to 387.4 mV | window | inside |

### Fast transistors, high passives

| Bench | Figure | Value | Limit | State |
|---|---|---|---|---|
| wcomp | trip_lo_err_mv | 0.25 mV | at most 10 mV | met |
| wcomp | trip_hi_err_mv | 0.75 mV | at most 10 mV | met |
| ac | gain_hi_db | 19.85 dB | 19 to 21 dB | met |
| ac | gain_lo_db | 19.84 dB | 19 to 21 dB | met |
| ac | f_low_hz | 0.014 Hz | at most 100 Hz | met |
| ac | trim_code | 2 (0.155 dB off 20 dB) | not 0 or 15 | met |
| op | input_dev_mv | 0.0054 mV | at most 50 mV | met |
| stab | pm_dm_hi_deg | 88.3 deg | at least 55 deg | met |
| stab | pm_dm_lo_deg | 89.2 deg | at least 55 deg | met |
| stab | pm_cm_hi_deg | 49.1 deg | at least 45 deg | met |
| stab | pm_cm_lo_deg | 64.3 deg | at least 45 deg | met |
| selftest | pass | 1 | 1 | met |
| selftest | step_cm_err_mv | 16.9 mV | at most 25 mV | met |
| selftest | steps | 389.1 to 389.2 mV | window | inside |

## Thin margins

Nothing was missed, but three figures sit close to their limits. THD in high mode is -60.4 dB at slow and hot at low supply, which is also the thd row's own case at 70 C. The common-mode loop keeps 49.1 deg in high mode with fast transistors and high passives, and 49.7 deg at fast and cold. The output common mode at the self-test strobes is 17.1 mV from VCM at slow and hot at high supply.

With the cap corner high the trim search stops at code 2, two codes from the end of the array, and the untrimmed mid code gives 18.5 dB there.

The op bench also prints the pseudo-resistor, which no row judges. It reads 416 and 514 Tohm at the two slow and hot crossings, 116 Tohm with fast transistors and high passives, and 5.2 to 8.8 Tohm at the other three crossings. A run of op at the locked corners on the same schematics reads 6.6, 7.1 and 116 Tohm at tt, slow and fast. The architecture (Readout channel architecture, section Input node) keeps it between 1 and 10 Tohm, so every case at 70 C except ff at 1.5 V is above that range. At 514 Tohm the pseudo-resistor and the 100 fF feedback capacitor have a time constant of about 51 s.

## Runs not made

| Bench or case | Reason |
|---|---|
| idd, at every crossing | Its rows hold at typical (1.8 V, 27 C) only, and no crossing runs at that supply. |
| thd, at the three fast crossings | The thd rows are set at the slow corner, so only the slow crossings were run. |
| channel, except fast and hot at low supply | It is the longest bench of the set (64 s a run), so it was run at that crossing only. |
| Slow and cold | This is the locked slow corner, which CI runs. |
| Mismatch samples | Every run used `--samples 0`. |
| Skew corners sf and fs | The specification's corners are typical, slow and fast, so the skew corners were left out. |
| noise, olg, prlin, trimop, mc, stwindow, modestep, model | They are not the shortest bench of a block. |
| Extracted layout | Nothing is drawn yet, so every figure is from the schematic. |
