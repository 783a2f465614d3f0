# kumic-charge-readout

This is one channel of a SKY130 MEMS-microphone interface. A fully differential charge amplifier reads a dual-backplate sensor (1 pF per side) with a gain of 20 dB into 2 pF loads, from one supply of 1.5 to 1.95 V over 0 to 70 C. Its OTA is built as two matched folded-cascode segments, and low mode switches segment B off to save half the OTA current for about 3 dB more noise. A production self-test injects a known charge step of each polarity in both modes and judges the output with a pair of clocked window comparators. The sequencer rdo_seq runs power-up, the click-free mode change and the self-test. The amplifier's DC feedback is a pair of subthreshold pseudo-resistors of 1.3 to 3.6 Tohm on each side. After every power-up reset a boost lowers them and a ramp brings them back, so a 1 kHz tone that is already playing at power-up leaves little offset, and DONE rises once that ramp has ended. The channel settles within 0.14 ms in silence, but with a tone playing it reaches its gain only well after 2 ms, so the specification's row startup_gain is still open (see Results).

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

The figures below are from the CI run of commit 55ab8c2 (`bash .ci/run` on a clean clone with an empty HOME, 23.6 minutes on 8 cores), which ended SIGNOFF PASS for `signoff/amp.toml` and SIGNOFF OPEN for `signoff/readout.toml` with 51 of 54 items met, the three planted faults caught and every measurement test passing. The source column says what was simulated. Extracted means the extracted netlist of rdo_amp with the schematics of the other blocks, schematic means schematics only, and the sequencer's figures are from Icarus and the OpenROAD flow. Signoff's own table labels the channel's rows "on the schematic", because the blocks around the core are not drawn, and labels amp_gain_hi "layout". Where a row is judged at one corner, the other columns are empty. The margin is the distance of the worst figure to its limit, in the row's unit.

| Row | Limit | tt | slow | fast | Margin | Bench | Source | State |
|---|---|---|---|---|---|---|---|---|
| startup | 2 ms, in silence | 0.135 | 0.135 | 0.135 | 1.865 ms | channel | extracted | met |
| startup_gain | within 1 dB over 2 to 3 ms, tone from power-up | -21.7 | -13.4 | -26.9 | -25.9 dB | startsound | extracted | open |
| tone_hi, tone_lo | 19 to 21 dB | 19.82, 19.82 | 20.17, 20.18 | 19.87, 19.87 | 0.82 dB | channel | extracted | met |
| gain_hi, gain_lo (trimmed) | 19 to 21 dB | 19.83, 19.83 | 20.19, 20.18 | 19.88, 19.88 | 0.81 dB | ac | extracted | met |
| trim code found by the search | never an end code | 8 | 4 | 12 | | ac | extracted | printed |
| amp_gain_hi (signoff/amp.toml) | 19 to 21 dB | 19.83 | 20.19 | 19.88 | 0.81 dB | ac | extracted | met |
| f_low | 100 Hz at fast | | | 1.22 Hz | 98.8 Hz | ac | extracted | met |
| noise_hi | 12 uVrms | 8.61 | 8.19 | 9.34 | 2.66 uVrms | noise | extracted | met |
| noise_lo (stretch) | 18 uVrms | 11.5 | 10.9 | 13.0 | 5.0 uVrms | noise | extracted | met |
| thd_hi, thd_lo | -60 dB at slow, 0 and 70 C | | -69.7 / -62.4, -70.0 / -63.3 | | 2.4 dB | thd | extracted | met |
| mc_gain_hi, mc_gain_lo | 19.5 to 20.5 dB, 40 samples at 0 C | | 20.14 to 20.20 | | 0.30 dB | mc | extracted | met |
| mc_offset_hi, mc_offset_lo | 30 mV, 40 samples at 0 C | | -2.4 to 3.0, -4.5 to 3.2 | | 25.5 mV | mc | extracted | met |
| mc_hot_gain_hi, mc_hot_gain_lo | 19.5 to 20.5 dB, 40 samples at 70 C | | 20.13 to 20.20 | | 0.30 dB | mc | extracted | met |
| mc_hot_offset_hi, mc_hot_offset_lo | 30 mV, 40 samples at 70 C | | -7.0 to 7.2, -13.0 to 9.5 | | 17.0 mV | mc | extracted | met |
| pm_dm_hi, pm_dm_lo | 55 deg | 88.6, 89.2 | 87.3, 88.5 | 88.9, 89.6 | 32.3 deg | stab | extracted | met |
| pm_cm_hi, pm_cm_lo | 45 deg | 52.8, 64.9 | 55.7, 66.3 | 52.4, 65.9 | 7.4 deg | stab | extracted | met |
| idd_hi, idd_lo | 70, 40 uA at tt, VDD pin with the 1 uA IREF, high and low mode, after DONE | 62.3, 37.2 | | | 2.8 uA | idd | extracted | met |
| selftest, mc_selftest, mc_hot_selftest | passes | 1 | 1, and 40 of 40 samples at 0 C and at 70 C | 1 | | selftest | extracted | met |
| st_catch_high, st_catch_low | 1 | 1, 1 | 1, 1 | 1, 1 | | stwindow | extracted | met |
| model_gain | 0.2 dB | 0.0057 | 0.0085 | 0.0082 | 0.19 dB | model | model against extracted | met |
| mode_step, mode_settle (stretch) | 10 mV, 1 ms, mid trim code | 2.3 mV, 0.061 ms | 3.4 mV, 0.045 ms | 3.1 mV, 0.045 ms | 6.6 mV, 0.94 ms | modestep | extracted | met |
| mc_mode_step, mc_mode_settle (stretch) | 10 mV, 1 ms, 40 samples, mid trim code | | 0.15 to 53.0 mV, 0.044 to 0.050 ms | | -43.0 mV, 0.95 ms | modestep | extracted | step missed |
| logic_bench, logic_reset | 0 | 0, 0 | | | | logic | Icarus | met |
| flow_violations, setup, hold, derate | 0, 0 ns, 0 ns, 5 % | 0, 7996 ns, 0.155 ns, 5 % | | | 0.155 ns | flow | OpenROAD | met |
| input_dc, mc_input_dc (project) | 50 mV | 3.7 | 1.3, and 38.2 worst of 40 samples | 1.2 | 11.8 mV | op | extracted | met |
| olg_rest, olg_swing (project) | 80, 70 dB at slow | | 72.9, 69.3 | | -7.1, -0.7 dB | olg | extracted | open |
| pr_swing (project) | at least 1 Tohm over +/-0.2 V | 2.3 | 2.7 | 1.23 | 0.23 Tohm | prlin | extracted | met |
| pr_max (project) | at most 10 Tohm at 0 and 70 C | 2.8, 1.39 | 3.6, 1.46 | 2.2, 1.27 | 6.4 Tohm | op | extracted | met |
| startup_sound (project) | 20 mV, 2 to 3 ms after power-up in sound, worst of four tone phases | 1.5 | 2.1 | 2.8 | 17.2 mV | startsound | extracted | met |
| startup_sound_cold (project) | the same at fast transistors and 0 C | | | 12.3 | 7.7 mV | startsound | extracted | met |
| collapse_cm (project) | 25 mV, 200 us after a start from the collapsed state | 3.8 | 0.9 | 4.7 | 20.3 mV | collapse | extracted | met |
| trim_op (project) | converges | 1 | 1 | 1 | | trimop | extracted | met |
| selftest_cm (project) | 25 mV | 13.2 | 11.8 | 11.6 | 11.8 mV | selftest | extracted | met |
| wcomp trip errors (project) | 10 mV at 1.5 V | 0.25, 0.75 | 0.25, 0.75 | 0.25, 0.75 | 9.25 mV | wcomp | schematic | met |
| mc wcomp trip errors (project) | 10 mV, 40 samples | | worst 3.25, 3.75 | | 6.25 mV | wcomp | schematic | met |

Three rows stand in `signoff/pending`. startup_gain is new in the specification's limits, and six recorded attempts show that the present pseudo-resistor network cannot bring the gain within 1 dB by 2 ms without freezing 30 to 90 mV of the tone on Cf (`doc/notes/amp-power-up-in-sound.md`). The OTA's open-loop gain misses its project rows after four recorded attempts (`doc/notes/olg-low-gain.md`), although THD meets its row with 2.4 dB to spare at slow 70 C. THD at slow 70 C is set by the n cascodes of the OTA at 0.2 V of swing, and the attempts to widen its margin, which raised the noise at fast, are in `doc/notes/thd-clipping.md`. The stretch row of the mode step over mismatch spreads to 53.0 mV with the samples that this netlist draws.

### Margins at the hot end

The worst untrimmed offset over the 40 samples at slow 70 C fell from 29.97 mV to 13.0 mV. The input replica has four unit fingers in place of eight, so the input pseudo-resistor unit carries twice its former current while the leakage of the INP diffusion into its VCM well stays the same (`doc/notes/amp-hot-offset.md`). The cost is pr_swing at fast, which fell from 2.0 to 1.23 Tohm. The CMFB's sense mirror is narrower, which moves the pole of its sense node up (pm_cm_hi at fast from 48.5 to 52.4 deg) and halves the self-test's output common-mode error at fast (22.0 to 11.6 mV). The bias P line runs at 1 uA in place of 2 uA, and idd_lo fell from 38.2 to 37.2 uA.

### The drawn core

`signoff/amp.toml` judges rdo_amp alone: zero DRC errors in KLayout's and Magic's rules, an LVS match of the extracted netlist against `ip/rdo_amp.spice`, the extracted netlist holding Magic's capacitance, amp_gain_hi at every corner, and the planted layout fault (an output unit's n-well tied to VCM) caught by LVS. The core measures about 0.11 mm2. Its feedback capacitors and trim bits are all one 2 um MIM unit, because the kit's vpp capacitors are not extracted from a flat layout (`doc/notes/trim-unit-capacitor.md`), so the trim step is about 4.6 % of the mid code (0.4 to 0.6 dB). Which mismatch sample is worst depends on the order of the devices in the netlist, so any change of the layout draws new samples. noise_hi is 9.34 uVrms at fast, because the wiring adds about 0.15 pF to each input.

| Step | CPU time |
|---|---|
| `make layout` (Magic, layout script) | 5.0 s |
| `make extract` (Magic, flat extraction) | 3.6 s |
| LVS and extraction inside `signoff run` | 5 s |

### The start-up in sound

Each side's DC path is one input unit in a VCM well and one output unit in the output's well, with gate networks that run at 41 pA or more, so junction leakage at 70 C no longer sets the output's DC level (`doc/notes/amp-pseudo-resistor-hot.md`). The path reads 1.27 to 3.6 Tohm on the corners at 0 and 70 C. `.noise` leaves the pseudo-resistors' own noise out, and a hand estimate adds about 1.5 uVrms at fast (`doc/notes/noise-pseudo-resistor.md`).

After every power-up reset the pseudo-resistors are boosted and ramped back, and a detector in rdo_bias ends the ramp. The ramp capacitor is 2.45 pF, so that a 1 kHz tone that plays from power-up leaves at most 20 mV over 2 to 3 ms at every phase of the tone at the release. The startsound bench starts the channel at four such phases and judges the worst. In the CI run the worst phase left 1.5, 2.1 and 2.8 mV at tt, slow and fast, and 12.3 mV at fast 0 C, and the tone left 1.2 to 16.1 mV over the millisecond from 1 ms after DONE (`done_sound_mv`, no row). The slow sweep is also why the channel still high-passes the tone at 2 ms: over 2 to 3 ms a 1 kHz tone comes out 13 to 27 dB below its settled level, so startup_gain is open. The ramp ends 13.7 ms after power-up at fast 0 C, 18.7 ms at fast, 23.6 ms at tt and 30.4 ms at slow, and up to 55.9 ms over the mismatch samples at slow 70 C (DONE at 56.0 ms). DONE rises 12 to 13 CLK edges after it, and the watchdog of rdo_seq ends a ramp that never ends after 9000 edges (90 ms). CLK may stop while the ramp runs, but it must run for DONE to rise (`doc/sequencer.md`). Lower tones leave more offset at power-up (`make startsound-tones`): 68 to 298 mV for 100 Hz and 11 to 29 mV for 300 Hz, decaying with the pseudo-resistors' time constant.

The self-test started at DONE reads steps of 389.6 to 393.2, 377.8 to 380.2 and 400.4 to 405.3 mV at tt, slow and fast, and 373.7 to 383.9 mV over the mismatch samples at slow 0 and 70 C, against a window of 356.5 mV to 448.8 mV.

### CPU time of the whole-channel benches

Each figure is the ngspice analysis time that the deck prints with `rusage time`, from the logs of the same CI run (eight runs in parallel on 8 cores), on the extracted core. The selftest, stwindow, modestep and startsound benches restart their clock when RAMP_END rises, read inside the channel, and stop a fixed time after it, so each run simulates its own ramp with no clock and no time after its last figure (`benches/restart_clock.spice`). The channel and idd benches restart their clock at a fixed time after the latest ramp end of their corners.

| Bench | CPU time at slow | All runs in CI |
|---|---|---|
| channel (power-up, ramp, tone, mode change) | 86 s | 5.5 min for three corners |
| selftest | 59 s, and 30 to 54 s for each of the 80 mismatch samples at 0 and 70 C | 53.7 min for 83 runs |
| stwindow | 42 to 48 s for each of its five transients | 9.7 min for 15 runs |
| modestep | 37 s, and 21 to 41 s for each of the 40 mismatch samples | 21.3 min for 43 runs |
| startsound | 130 s for the run past DONE, 16 to 25 s for each of the three short ones | 11.1 min for 16 runs |
| thd | 27 to 51 s for each mode and temperature | 2.5 min |
| wcomp | 8 to 12 s for each run and sample | 6.5 min |

The design review measured 272 CPU-minutes for the 83 selftest runs and 119 for the 43 modestep runs of commit 3dcf311 on this machine, and both now take less than a fifth of that. Against the CI run of fad5073 in the previous version of this table (selftest 56 to 116 s and modestep 50 to 80 s a mismatch sample), the sample runs take about half. The nominal runs at slow gain less, because the slow corner's ramp now lasts 30 ms. Run side by side with 3dcf311 on this machine, the selftest bench at slow took 43.4 s against 58.4 s and the modestep bench 33.3 s against 53.8 s. The idd bench, a transient at tt only, took 83 s. The measurement tests in `tests/` run side by side before the sign-off. The whole CI run took 23.6 minutes on 8 cores and about 156 CPU-minutes (the shell's user and system time).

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

To run one bench at one corner, use `make sim BENCH=ac CORNER=slow`. `make startsound-tones` records the offsets that 100 Hz and 300 Hz tones leave at power-up, outside CI. `make layout` writes `build/gds/rdo_amp.gds`, `make extract` writes the netlist that the benches simulate (`build/layout/rdo_amp.spice`), and `make layout-png` renders `doc/rdo_amp_layout.png` with KLayout's Python module (`$PYTHON_EXE`). `make datasheet` draws the plots of `doc/datasheet.md` from its own simulations (matplotlib from PyPI, into `build/venv`). `make model-noise`, `make model-snr` and `make model-steps` write the model's records in `records/`. Other targets are `make logic` (the sequencer's testbenches), `make flow` (the OpenROAD flow) and `make modestep-mc` (the mode step over 40 mismatch samples at slow into `build/records`, which CI now also runs through the stretch rows mc_mode_step and mc_mode_settle).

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
