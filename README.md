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

Every block exists as transistors and the sequencer as RTL, and the whole channel works at every corner on the schematic, including its mismatch rows at both ends of the temperature range. Nothing is drawn yet, so no figure below is from an extracted layout. The list of what is still open is `signoff/pending`, which `make test` prints.

## Results

The figures below are from the schematic, in the CI run of commit 47500bb (`bash .ci/run` on a clean clone with an empty HOME, which ended SIGNOFF OPEN with 49 of 51 items met and the three planted faults caught). Where a row is judged at one corner, the other columns are empty. The sequencer's figures are from Icarus and the OpenROAD flow.

| Row | Limit | tt | slow | fast | Bench | State |
|---|---|---|---|---|---|---|
| startup | 2 ms, in silence | 0.135 | 0.135 | 0.135 | channel | met |
| tone_hi, tone_lo | 19 to 21 dB | 19.96, 19.97 | 20.17, 20.18 | 19.96, 19.96 | channel | met |
| gain_hi, gain_lo (trimmed) | 19 to 21 dB | 19.97, 19.97 | 20.12, 20.13 | 19.97, 19.97 | ac | met |
| trim code found by the search | never an end code | 7 | 1 | 14 | ac | printed |
| f_low | 100 Hz at fast | | | 0.64 Hz | ac | met |
| noise_hi | 12 uVrms | 7.96 | 7.58 | 8.65 | noise | met |
| noise_lo (stretch) | 18 uVrms | 10.6 | 10.1 | 11.9 | noise | met |
| thd_hi, thd_lo | -60 dB at slow, 0 and 70 C | | -71.6 / -62.7, -72.3 / -63.5 | | thd | met |
| mc_gain_hi, mc_gain_lo | 19.5 to 20.5 dB, 40 samples at 0 C | | 20.09 to 20.16 | | mc | met |
| mc_offset_hi, mc_offset_lo | 30 mV, 40 samples at 0 C | | -2.5 to 2.5, -4.4 to 4.0 | | mc | met |
| mc_hot_gain_hi, mc_hot_gain_lo | 19.5 to 20.5 dB, 40 samples at 70 C | | 19.85 to 20.13, 19.80 to 20.14 | | mc | met |
| mc_hot_offset_hi, mc_hot_offset_lo | 30 mV, 40 samples at 70 C | | -11.8 to 9.8, -15.3 to 16.1 | | mc | met |
| pm_dm_hi, pm_dm_lo | 55 deg | 88.7, 89.4 | 88.5, 89.3 | 88.9, 89.7 | stab | met |
| pm_cm_hi, pm_cm_lo | 45 deg | 52.6, 66.3 | 55.1, 67.3 | 51.2, 66.5 | stab | met |
| idd_hi, idd_lo | 70, 40 uA at tt, after DONE | 63.4, 38.3 | | | idd | met |
| selftest, mc_selftest, mc_hot_selftest | passes | 1 | 1, and 40 of 40 samples at 0 C and at 70 C | 1 | selftest | met |
| st_catch_high, st_catch_low | 1 | 1, 1 | 1, 1 | 1, 1 | stwindow | met |
| model_gain | 0.2 dB | 0.0035 | 0.0033 | 0.0062 | model | met |
| mode_step, mode_settle (stretch) | 10 mV, 1 ms | 0.002 mV, 0.024 ms | 0.002 mV, 0.025 ms | 0.001 mV, 0.024 ms | modestep | met |
| mc_mode_step, mc_mode_settle (stretch) | 10 mV, 1 ms, 40 samples | | 0.013 to 46.5 mV, 0.044 to 0.046 ms | | modestep | step missed in 18 samples |
| logic_bench, logic_reset | 0 | 0, 0 | | | logic | met |
| flow_violations, setup, hold, derate | 0, 0 ns, 0 ns, 5 % | 0, 7996 ns, 0.175 ns, 5 % | | | flow | met |
| input_dc, mc_input_dc (project) | 50 mV | 4.3 | 1.8, and 43.7 worst of 40 samples | 1.8 | op | met |
| olg_rest, olg_swing (project) | 80, 70 dB at slow | | 72.9, 69.0 | | olg | open |
| pr_swing (project) | at least 1 Tohm over +/-0.2 V | 3.6 | 5.1 | 2.0 | prlin | met |
| pr_max (project) | at most 10 Tohm at 0 and 70 C | 3.4, 2.6 | 4.9, 2.7 | 3.3, 2.5 | op | met |
| startup_sound (project) | 20 mV, 2 to 3 ms after power-up in sound | 1.8 | 2.9 | 16.2 | startsound | met |
| trim_op (project) | converges | 1 | 1 | 1 | trimop | met |
| selftest_cm (project) | 25 mV | 11.8 | 3.9 | 15.5 | selftest | met |
| wcomp trip errors (project) | 10 mV at 1.5 V | 0.25, 0.75 | 0.25, 0.75 | 0.25, 0.75 | wcomp | met |
| mc wcomp trip errors (project) | 10 mV, 40 samples | | worst 3.25, 3.75 | | wcomp | met |

The OTA's open-loop gain misses its project rows after four recorded attempts (see `doc/notes/olg-low-gain.md`), although THD meets its row with 2.7 dB to spare at slow 70 C.

Each side's DC path is one input unit in a VCM well and one output unit in the output's well, with gate networks that run at 41 pA or more, so junction leakage at 70 C no longer sets the output's DC level (`doc/notes/amp-pseudo-resistor-hot.md`). The path reads 2.5 to 4.9 Tohm on the corners at 0 and 70 C. Over the 40 mismatch samples at slow 0 C it spreads from 2.3 to 18 Tohm, mostly because the output common mode, which the input unit sees against VCM, moves by up to 40 mV. `.noise` leaves the pseudo-resistors' own noise out, and a hand estimate adds about 1.1 uVrms at fast, which takes noise_hi to about 8.7 uVrms (`doc/notes/noise-pseudo-resistor.md`).

After every power-up reset the pseudo-resistors are boosted and ramped back, and a detector in rdo_bias ends the ramp. The ramp ends 9 to 24 ms after power-up, latest at slow and 70 C, and DONE rises 12 to 13 CLK edges later. CLK may stop while the ramp runs, but it must run for DONE to rise (`doc/sequencer.md`). With a full-scale 1 kHz tone from time zero, the differential output averages 1.8, 2.9 and 16.2 mV over 2 to 3 ms at tt, slow and fast, and 8.6, 8.2 and 5.6 mV over the millisecond from 1 ms after DONE (startsound bench, `done_sound_mv`, no row). Over 40 mismatch samples at slow, in a separate run of the startsound bench outside CI, the 2 to 3 ms average reaches 23.5 mV at 0 C, one sample above the 20 mV of the row, and the offset one millisecond after DONE reaches 49.9 mV at 0 C and 29.0 mV at 70 C. That case is listed in `signoff/pending`. Until DONE the channel high-passes the tone, so you must wait for DONE before you rely on its gain. The self-test started at DONE reads steps of 388.4, 389.5 and 386.4 mV at tt, slow and fast, and 384.7 to 393.3 mV over the mismatch samples at 0 and 70 C (`doc/notes/amp-power-up-in-sound.md`).

The mode step over 40 mismatch samples at slow spreads from 0.013 to 46.5 mV, against the 10 mV of its stretch row. Letting the boost ride through the mode change cut the worst sample's step from 15.2 to 1.3 mV in silence, but it left 123 mV after a full-scale tone, so it was not adopted (`doc/notes/mode-step-mismatch.md`).

The block benches were run once at the crossings of the ranges (fast and hot at 1.5 V, slow and hot, fast and cold, and passives against transistors) for the previous pseudo-resistor design, where every row was met (`doc/notes/crossings.md`, `make crossings`). They have not been run again for the present design. A scratch run of the amplifier alone at fast and 0 C leaves 70.9 mV in the startsound window, because the boost sweeps fastest there, and that case is listed in `signoff/pending`.

### CPU time of the whole-channel benches

Each figure is the ngspice analysis time that the deck prints with `rusage time`, from the logs of the same CI run (eight runs in parallel on 8 cores). The clock runs only over power-up, from just after the ramp has ended, and where the logic acts, so most of the power-up ramp is simulated with no clock.

| Bench | CPU time at slow |
|---|---|
| channel (power-up, ramp, tone, mode change) | 53 s |
| selftest | 54 s, and 44 to 72 s for each of the 80 mismatch samples at 0 and 70 C |
| stwindow | 54 to 63 s for each of its five transients |
| modestep | 53 s, and 39 to 64 s for each of the 40 mismatch samples |
| startsound | 47 s |
| thd | 13 to 22 s for each mode and temperature |
| wcomp | 12 s, and 9 to 15 s for each of the 40 mismatch samples |

The idd bench, a transient at tt only, took 58 s. The whole CI run took 25 minutes on 8 cores.

## Running it

You need the tools of this machine's EDA image: ngspice 45, Icarus Verilog 13, Yosys, OpenROAD with OpenROAD-flow-scripts in `$FLOW_HOME`, the sky130A PDK under `$PDK_ROOT`, and `signoff`, the project's sign-off command. On a fresh checkout run

```
make
```

to build the sequencer and run the whole channel at typical, and

```
bash .ci/run
```

to install the packages that CI needs and run the tests (`make test`). `make test` runs the measurement checks in `tests/`, then `signoff run` on each configuration in `signoff/` (`readout.toml` for the channel and `amp.toml` for the core that is drawn next), and prints `signoff/pending`. The last line of `signoff run` is its verdict. Only SIGNOFF PASS means signed off. SIGNOFF OPEN means that everything that failed is on the pending list, and it is what the project reaches today.

To run one bench at one corner, use `make sim BENCH=ac CORNER=slow`. Other targets are `make logic` (the sequencer's testbenches), `make flow` (the OpenROAD flow) and `make modestep-mc` (the mode step over 40 mismatch samples at slow into `build/records`, which CI now also runs through the stretch rows mc_mode_step and mc_mode_settle).

## Layout of the repository

| Path | Contents |
|---|---|
| `ip/` | One SPICE subcircuit per block, and the top level `readout` |
| `rtl/` | The sequencer and its testbenches |
| `model/` | The real-number SystemVerilog model of the channel and the block runs that set its parameters |
| `benches/` | ngspice decks and bench scripts, one per bench name of `signoff/readout.toml` |
| `flow/`, `scripts/` | The OpenROAD flow of the sequencer and the command benches |
| `signoff/` | The sign-off configurations of the channel and the core, the project's copies of the locked limits and the pending list |
| `doc/` | The design review table, the sequencer's cycle counts and a note for each design failure |
| `tests/` | Checks of the project's own measurement code |
