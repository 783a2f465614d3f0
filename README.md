# kumic-charge-readout

This is one channel of a SKY130 MEMS-microphone interface. A fully differential charge amplifier reads a dual-backplate sensor (1 pF per side) with a gain of 20 dB into 2 pF loads, from one supply of 1.5 to 1.95 V over 0 to 70 C. Its OTA is built as two matched folded-cascode segments, and low mode switches segment B off to save half the OTA current for about 3 dB more noise. A production self-test injects a known charge step of each polarity in both modes and judges the output with a pair of clocked window comparators. The sequencer rdo_seq runs power-up, the click-free mode change and the self-test. The amplifier's DC feedback is a pair of subthreshold pseudo-resistors of 2.5 to 5 Tohm on each side. After every power-up reset a boost lowers them and a ramp brings them back, so a tone that is already playing at power-up leaves no offset, and DONE rises once that ramp has ended.

```
 VREF 1.2 V                                           IREF 1 uA
    |                                                     |
 +------------+  VSTP VSTN VTLP VTLN VTHP VTHN VCM  +-----------+
 | rdo_refdiv |----------------------+              | rdo_bias  |--> bias to every block
 +------------+                      |              +-----------+
       | (REF_SWAP)                  v
 sensor    +---------+ INJ_P/N +------------------------------+ OUTP
 1 pF/side | rdo_inj |-------->|           rdo_amp            |--+--> 2 pF
 0.5 pF    +---------+         | rdo_ota A + rdo_ota B        |  |
 INP ------------------------->| rdo_cmfb, Cf + trim array,   | OUTN
 INN ------------------------->| pseudo-resistors, reset      |--+--> 2 pF
                               +------------------------------+  |
                                 ^ AMP_RST SEG_ON SEG_CON TRIM_EFF v
 CLK RST_N MODE TEST TRIM  +---------+  CMP_CLK CMP_EN    +-----------+
 ------------------------->| rdo_seq |------------------->| rdo_wcomp |
 PASS FAIL DONE <----------|  (RTL)  |<-------------------| x2        |
                           +---------+  CMP_LO CMP_HI     +-----------+
```

Every block exists as transistors and the sequencer as RTL. The datasheet for the engineer who integrates the channel is `doc/datasheet.md`. The charge amplifier core rdo_amp is drawn in Magic from the kit's device generators (`layout/rdo_amp.tcl`, described in `doc/layout.md`), passes DRC in KLayout's and Magic's rules and LVS, and every bench that uses it simulates its extracted netlist. The other analog blocks are simulated from their schematics. The list of what is still open is `signoff/pending`, which `make test` prints.

## Results

The figures below are from the CI run of commit fad5073 (`bash .ci/run` on a clean clone with an empty HOME, 34 minutes on 8 cores), which ended SIGNOFF PASS for `signoff/amp.toml` and SIGNOFF OPEN for `signoff/readout.toml` with 50 of 52 items met, the three planted faults caught and every measurement test passing. The source column says what was simulated. Extracted means the extracted netlist of rdo_amp with the schematics of the other blocks, schematic means schematics only, and the sequencer's figures are from Icarus and the OpenROAD flow. Signoff's own table labels the channel's rows "on the schematic", because the blocks around the core are not drawn, and labels amp_gain_hi "layout". Where a row is judged at one corner, the other columns are empty.

| Row | Limit | tt | slow | fast | Bench | Source | State |
|---|---|---|---|---|---|---|---|
| startup | 2 ms, in silence | 0.135 | 0.135 | 0.135 | channel | extracted | met |
| tone_hi, tone_lo | 19 to 21 dB | 19.82, 19.82 | 20.18, 20.18 | 19.87, 19.87 | channel | extracted | met |
| gain_hi, gain_lo (trimmed) | 19 to 21 dB | 19.83, 19.83 | 20.19, 20.19 | 19.88, 19.87 | ac | extracted | met |
| trim code found by the search | never an end code | 8 | 4 | 12 | ac | extracted | printed |
| amp_gain_hi (signoff/amp.toml) | 19 to 21 dB | 19.83 | 20.19 | 19.88 | ac | extracted | met |
| f_low | 100 Hz at fast | | | 1.18 Hz | ac | extracted | met |
| noise_hi | 12 uVrms | 8.61 | 8.20 | 9.33 | noise | extracted | met |
| noise_lo (stretch) | 18 uVrms | 11.5 | 10.9 | 12.9 | noise | extracted | met |
| thd_hi, thd_lo | -60 dB at slow, 0 and 70 C | | -69.9 / -62.5, -70.3 / -63.4 | | thd | extracted | met |
| mc_gain_hi, mc_gain_lo | 19.5 to 20.5 dB, 40 samples at 0 C | | 20.14 to 20.21 | | mc | extracted | met |
| mc_offset_hi, mc_offset_lo | 30 mV, 40 samples at 0 C | | -2.9 to 2.2, -3.8 to 3.0 | | mc | extracted | met |
| mc_hot_gain_hi, mc_hot_gain_lo | 19.5 to 20.5 dB, 40 samples at 70 C | | 20.13 to 20.20 | | mc | extracted | met |
| mc_hot_offset_hi, mc_hot_offset_lo | 30 mV, 40 samples at 70 C | | -7.9 to 6.0, -9.5 to 7.9 | | mc | extracted | met |
| pm_dm_hi, pm_dm_lo | 55 deg | 88.6, 89.2 | 87.3, 88.5 | 88.9, 89.6 | stab | extracted | met |
| pm_cm_hi, pm_cm_lo | 45 deg | 49.7, 63.0 | 53.7, 65.1 | 48.3, 63.1 | stab | extracted | met |
| idd_hi, idd_lo | 70, 40 uA at tt, after DONE | 63.4, 38.2 | | | idd | extracted | met |
| selftest, mc_selftest, mc_hot_selftest | passes | 1 | 1, and 40 of 40 samples at 0 C and at 70 C | 1 | selftest | extracted | met |
| st_catch_high, st_catch_low | 1 | 1, 1 | 1, 1 | 1, 1 | stwindow | extracted | met |
| model_gain | 0.2 dB | 0.0055 | 0.0086 | 0.0122 | model | model against extracted | met |
| mode_step, mode_settle (stretch) | 10 mV, 1 ms | 2.3 mV, 0.045 ms | 3.4 mV, 0.045 ms | 3.0 mV, 0.045 ms | modestep | extracted | met |
| mc_mode_step, mc_mode_settle (stretch) | 10 mV, 1 ms, 40 samples | | 0.79 to 37.0 mV, 0.044 to 0.046 ms | | modestep | extracted | step missed in 24 samples |
| logic_bench, logic_reset | 0 | 0, 0 | | | logic | Icarus | met |
| flow_violations, setup, hold, derate | 0, 0 ns, 0 ns, 5 % | 0, 7996 ns, 0.144 ns, 5 % | | | flow | OpenROAD | met |
| input_dc, mc_input_dc (project) | 50 mV | 5.5 | 0.5, and 42.7 worst of 40 samples | 3.5 | op | extracted | met |
| olg_rest, olg_swing (project) | 80, 70 dB at slow | | 72.9, 69.3 | | olg | extracted | open |
| pr_swing (project) | at least 1 Tohm over +/-0.2 V | 2.4 | 2.6 | 1.24 | prlin | extracted | met |
| pr_max (project) | at most 10 Tohm at 0 and 70 C | 2.9, 1.41 | 3.5, 1.46 | 2.3, 1.31 | op | extracted | met |
| startup_sound (project) | 20 mV, 2 to 3 ms after power-up in sound | 3.4 | 1.2 | 5.5 | startsound | extracted | met |
| startup_sound_cold (project) | the same at fast transistors and 0 C | | | 6.9 | startsound | extracted | met |
| trim_op (project) | converges | 1 | 1 | 1 | trimop | extracted | met |
| selftest_cm (project) | 25 mV | 17.1 | 7.9 | 22.0 | selftest | extracted | met |
| wcomp trip errors (project) | 10 mV at 1.5 V | 0.25, 0.75 | 0.25, 0.75 | 0.25, 0.75 | wcomp | schematic | met |
| mc wcomp trip errors (project) | 10 mV, 40 samples | | worst 3.25, 3.75 | | wcomp | schematic | met |

The OTA's open-loop gain misses its project rows after four recorded attempts (see `doc/notes/olg-low-gain.md`), although THD meets its row with 2.5 dB to spare at slow 70 C.

The rows f_low, thd, the four mc rows of gain and offset, pm_cm, startup_sound, startup_sound_cold, pr_max, pr_swing, input_dc and mc_input_dc are from `signoff sim` runs of commit aff946e on its extracted core, not from a CI run. That commit gives the input pseudo-resistor unit twice its former current, which cuts the offset at 70 C to a third and costs most of pr_swing's margin at fast (`doc/notes/amp-hot-offset.md`). THD at slow 70 C is set by the OTA's n cascodes, and the attempts to raise it are in `doc/notes/thd-clipping.md`. The other rows are from the CI run. mc_input_dc rose from 27.4 to 42.7 mV with the new samples. It follows the output common mode that the CMFB's mismatch sets (42.8 mV in sample 25), and the same sample with the former replica reads 42.68 mV, so the rise comes from the new draw and not from the change.

### The drawn core

`signoff/amp.toml` judges rdo_amp alone: zero DRC errors in KLayout's and Magic's rules, an LVS match of the extracted netlist against `ip/rdo_amp.spice`, the extracted netlist holding Magic's capacitance, amp_gain_hi at every corner, and the planted layout fault (an output unit's n-well tied to VCM) caught by LVS. The core measures about 0.11 mm2. Its feedback capacitors and trim bits are all one 2 um MIM unit, because the kit's vpp capacitors are not extracted from a flat layout (`doc/notes/trim-unit-capacitor.md`), so the trim step is about 4.6 % of the mid code (0.4 to 0.6 dB).

Extraction moved the thinnest margins as follows, against the schematic of the previous CI run. The common-mode phase margin at fast fell from 51.2 to 48.5 deg, idd_lo stayed at 38.2 uA, and THD at slow 70 C stayed at -62.6 dB (-62.7 dB). The worst untrimmed offset over the 40 samples at slow 70 C was 29.97 mV against 30 mV (sigma 7.9 mV), and it is 9.5 mV (sigma 4.1 mV) since the input unit carries twice its former current. Which sample is worst depends on the order of the devices in the netlist, so any change of the layout draws new samples. The self-test's output common mode at fast reads 22.0 mV against 25 mV. noise_hi rose from 8.65 to 9.33 uVrms at fast, because the wiring adds about 0.15 pF to each input.

The extraction adds about 0.4 pF to the ramp node VBST, and the ramp capacitor grew from 1 to 1.4 pF so that the sweep is slow enough at fast 0 C (`doc/notes/amp-power-up-in-sound.md`). The power-up ramp now ends 13.9 to 21.4 ms after power-up on the corners, and up to 37.0 ms over the mismatch samples at slow 70 C, so the watchdog of rdo_seq rose to 6000 edges and the benches restart their clocks later (`doc/notes/bench-clock-restart.md`). DONE rises 12 to 13 CLK edges after the ramp end.

| Step | CPU time |
|---|---|
| `make layout` (Magic, layout script) | 5.0 s |
| `make extract` (Magic, flat extraction) | 3.6 s |
| LVS and extraction inside `signoff run` | 6 s |
| Slowest extracted bench: selftest at tt | 140 s |

### The start-up in sound

Each side's DC path is one input unit in a VCM well and one output unit in the output's well, with gate networks that run at 41 pA or more, so junction leakage at 70 C no longer sets the output's DC level (`doc/notes/amp-pseudo-resistor-hot.md`). The path reads 1.3 to 3.5 Tohm on the corners at 0 and 70 C. `.noise` leaves the pseudo-resistors' own noise out, and a hand estimate adds about 1.5 uVrms at fast (`doc/notes/noise-pseudo-resistor.md`).

After every power-up reset the pseudo-resistors are boosted and ramped back, and a detector in rdo_bias ends the ramp. CLK may stop while the ramp runs, but it must run for DONE to rise (`doc/sequencer.md`). With a full-scale 1 kHz tone from time zero, the differential output averages 3.4, 1.2 and 5.5 mV over 2 to 3 ms at tt, slow and fast, and 6.9 mV at fast 0 C, and 12.5, 16.5 and 44.1 mV over the millisecond from 1 ms after DONE (startsound bench, `done_sound_mv`, no row, commit aff946e). Over 40 mismatch samples at slow, in `signoff sim` runs of the startsound bench outside CI, the 2 to 3 ms average reaches 5.0 mV at 0 C and 3.8 mV at 70 C. Until DONE the channel high-passes the tone, so you must wait for DONE before you rely on its gain. The self-test started at DONE reads steps of 389.5 to 393.2, 377.8 to 380.2 and 400.2 to 405.2 mV at tt, slow and fast, and 374.5 to 382.7 mV over the mismatch samples at slow 0 and 70 C, against a window of 356.5 mV to 448.8 mV.

### CPU time of the whole-channel benches

Each figure is the ngspice analysis time that the deck prints with `rusage time`, from the logs of the same CI run (eight runs in parallel on 8 cores), on the extracted core. The clock runs only over power-up, from just after the ramp has ended, and where the logic acts, so most of the power-up ramp is simulated with no clock.

| Bench | CPU time at slow |
|---|---|
| channel (power-up, ramp, tone, mode change) | 92 s |
| selftest | 110 s, and 56 to 116 s for each of the 80 mismatch samples at 0 and 70 C |
| stwindow | 63 to 74 s for each of its five transients |
| modestep | 53 s, and 50 to 80 s for each of the 40 mismatch samples |
| startsound | 48 s |
| thd | 21 to 39 s for each mode and temperature |
| wcomp | 8 to 9 s for each run and sample |

The idd bench, a transient at tt only, took 115 s. The measurement tests in `tests/` run side by side before the sign-off and took about 3 minutes. The whole CI run took 34 minutes on 8 cores.

## Running it

You need the tools of this machine's EDA image: ngspice 45, Icarus Verilog 13, Yosys, OpenROAD with OpenROAD-flow-scripts in `$FLOW_HOME`, Magic and Netgen, the sky130A PDK under `$PDK_ROOT`, and `signoff`, the project's sign-off command. On a fresh checkout run

```
make
```

to build the sequencer and run the whole channel at typical, and

```
bash .ci/run
```

to install the packages that CI needs and run the tests (`make test`). `make test` draws and extracts the core, runs the measurement checks in `tests/`, then `signoff run` on each configuration in `signoff/` (`readout.toml` for the channel and `amp.toml` for the drawn core), and prints `signoff/pending`. The last line of `signoff run` is its verdict. Only SIGNOFF PASS means signed off. SIGNOFF OPEN means that everything that failed is on the pending list, and it is what the channel reaches today.

To run one bench at one corner, use `make sim BENCH=ac CORNER=slow`. `make layout` writes `build/gds/rdo_amp.gds`, `make extract` writes the netlist that the benches simulate (`build/layout/rdo_amp.spice`), and `make layout-png` renders `doc/rdo_amp_layout.png` with KLayout's Python module (`$PYTHON_EXE`). `make datasheet` draws the plots of `doc/datasheet.md` from its own simulations (matplotlib from PyPI, into `build/venv`). `make model-noise`, `make model-snr` and `make model-steps` write the model's records in `records/`. Other targets are `make logic` (the sequencer's testbenches), `make flow` (the OpenROAD flow) and `make modestep-mc` (the mode step over 40 mismatch samples at slow into `build/records`, which CI now also runs through the stretch rows mc_mode_step and mc_mode_settle).

## Layout of the repository

| Path | Contents |
|---|---|
| `ip/` | One SPICE subcircuit per block, and the top level `readout` |
| `layout/` | The Magic script that draws the core rdo_amp, and its extraction script |
| `rtl/` | The sequencer and its testbenches |
| `model/` | The real-number SystemVerilog model of the channel and the block runs that set its parameters |
| `benches/` | ngspice decks and bench scripts, one per bench name of `signoff/readout.toml` |
| `flow/`, `scripts/` | The OpenROAD flow of the sequencer and the command benches |
| `signoff/` | The sign-off configurations of the channel and the core, the project's copies of the locked limits and the pending list |
| `doc/` | The datasheet, the design review table, the sequencer's cycle counts, the layout of the core and a note for each design failure |
| `records/` | Records too long for CI, from the model and from mismatch runs, each with the target that makes it |
| `tests/` | Checks of the project's own measurement code |
