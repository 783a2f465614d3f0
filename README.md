# kumic-charge-readout

This is one channel of a SKY130 MEMS-microphone interface. A fully differential charge amplifier reads a dual-backplate sensor (1 pF per side) with a gain of 20 dB into 2 pF loads, from one supply of 1.5 to 1.95 V over 0 to 70 C. Its OTA is built as two matched folded-cascode segments, and low mode switches segment B off to save half the OTA current for about 3 dB more noise. A production self-test injects a known charge step of each polarity in both modes and judges the output with a pair of clocked window comparators. The sequencer rdo_seq runs power-up, the click-free mode change and the self-test.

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

Every block exists as transistors and the sequencer as RTL, and the whole channel works at every corner on the schematic. Nothing is drawn yet, so no figure below is from an extracted layout. The list of what is still open is `signoff/pending`, which `make test` prints.

## Results

The figures below are from the schematic, in the CI run of commit 3572242 (`bash .ci/run` on a clean clone, which ended SIGNOFF OPEN with 42 of 44 rows met and the three planted faults caught). Where a row is judged at one corner, the other columns are empty. The sequencer's figures are from Icarus and the OpenROAD flow.

| Row | Limit | tt | slow | fast | Bench | State |
|---|---|---|---|---|---|---|
| startup | 2 ms | 0.135 | 0.116 | 0.135 | channel | met |
| tone_hi, tone_lo | 19 to 21 dB | 19.96, 19.96 | 19.84, 19.85 | 19.96, 19.96 | channel | met |
| gain_hi, gain_lo (trimmed) | 19 to 21 dB | 19.96, 19.96 | 19.84, 19.84 | 19.96, 19.96 | ac | met |
| trim code found by the search | never an end code | 7 | 2 | 14 | ac | printed |
| f_low | 100 Hz at fast | | | 0.014 Hz | ac | met |
| noise_hi | 12 uVrms | 7.96 | 7.57 | 8.72 | noise | met |
| noise_lo (stretch) | 18 uVrms | 10.6 | 10.1 | 12.0 | noise | met |
| thd_hi, thd_lo | -60 dB at slow, 0 and 70 C | | -73.1 / -63.7, -74.0 / -64.6 | | thd | met |
| mc_gain_hi, mc_gain_lo | 19.5 to 20.5 dB, 40 samples | | 19.83 to 20.17 | | mc | met |
| mc_offset_hi, mc_offset_lo | 30 mV, 40 samples | | -2.5 to 2.7, -5.1 to 2.9 | | mc | met |
| pm_dm_hi, pm_dm_lo | 55 deg | 88.7, 89.4 | 88.5, 89.3 | 89.0, 89.7 | stab | met |
| pm_cm_hi, pm_cm_lo | 45 deg | 52.4, 66.3 | 54.9, 67.2 | 50.9, 66.3 | stab | met |
| idd_hi, idd_lo | 70, 40 uA at tt | 63.4, 38.3 | | | idd | met |
| selftest, mc_selftest | passes | 1 | 1, and 40 of 40 samples | 1 | selftest | met |
| st_catch_high, st_catch_low | 1 | 1, 1 | 1, 1 | 1, 1 | stwindow | met |
| model_gain | 0.2 dB | 0.0032 | 0.0039 | 0.0034 | model | met |
| mode_step, mode_settle (stretch) | 10 mV, 1 ms | 0.004 mV, 0.025 ms | 0.0001 mV, 0.025 ms | 0.005 mV, 0.024 ms | modestep | met |
| logic_bench, logic_reset | 0 | 0, 0 | | | logic | met |
| flow_violations, setup, hold, derate | 0, 0 ns, 0 ns, 5 % | 0, 7996 ns, 0.132 ns, 5 % | | | flow | met |
| input_dc, mc_input_dc (project) | 50 mV | 1.8 | 2.8, and 39.2 worst of 40 samples | 0.5 | op | met |
| olg_rest, olg_swing (project) | 80, 70 dB at slow | | 72.9, 69.0 | | olg | open |
| pr_swing (project) | 1 Tohm | 6.5 | 7.4 | 118 | prlin | met |
| trim_op (project) | converges | 1 | 1 | 1 | trimop | met |
| selftest_cm (project) | 25 mV | 11.8 | 3.8 | 15.5 | selftest | met |
| wcomp trip errors (project) | 10 mV at 1.5 V | 0.25, 0.75 | 0.25, 0.75 | 0.25, 0.75 | wcomp | met |
| mc wcomp trip errors (project) | 10 mV, 40 samples | | worst 3.25, 3.75 | | wcomp | met |

The OTA's open-loop gain misses its project rows after four recorded attempts (see `doc/notes/olg-low-gain.md`), although THD meets its row with 3.7 dB to spare. Power-up with the tone already playing still leaves 334 to 424 mV of offset at 2 ms. The startsound bench shows it (`make sim BENCH=startsound CORNER=slow`), has no row yet and is not run by CI, and the case stays on the pending list. The block benches were also run once at the crossings of the ranges (fast and hot at 1.5 V, slow and hot, fast and cold, and passives against transistors), where every row was met (`doc/notes/crossings.md`, `make crossings`). The mode step over 40 mismatch samples at slow spreads from 1.2 to 56.5 mV (`records/modestep-mc.md`).

### CPU time of the transient benches at slow

Each figure is the ngspice analysis time that the deck prints with `rusage time`, from the logs of the same CI run (eight runs in parallel on 8 cores).

| Bench | CPU time |
|---|---|
| channel (power-up, tone, mode change) | 82 s |
| selftest | 22 s, and 17 to 26 s for each of the 40 mismatch samples |
| stwindow | 19 to 31 s for each of its five transients |
| modestep | 72 s |
| thd | 17 to 28 s for each mode and temperature |
| wcomp | 9 s, and 8 to 12 s for each of the 40 mismatch samples |

The idd bench, a transient at tt only, took 17 s, and the startsound bench 35 s at slow in a separate run. The whole CI run took 7.5 minutes on 8 cores.

## Running it

You need the tools of this machine's EDA image: ngspice 45, Icarus Verilog 13, Yosys, OpenROAD with OpenROAD-flow-scripts in `$FLOW_HOME`, the sky130A PDK under `$PDK_ROOT`, and `signoff`, the project's sign-off command. On a fresh checkout run

```
make
```

to build the sequencer and run the whole channel at typical, and

```
bash .ci/run
```

to install the packages that CI needs and run the tests (`make test`). `make test` runs the model testbench checks, then `signoff run` on each configuration in `signoff/`, and prints `signoff/pending`. The last line of `signoff run` is its verdict. Only SIGNOFF PASS means signed off. SIGNOFF OPEN means that everything that failed is on the pending list, and it is what the project reaches today.

To run one bench at one corner, use `make sim BENCH=ac CORNER=slow`. Other targets are `make logic` (the sequencer's testbenches), `make flow` (the OpenROAD flow) and `make modestep-mc` (the mode step over 40 mismatch samples at slow, recorded outside CI).

## Layout of the repository

| Path | Contents |
|---|---|
| `ip/` | One SPICE subcircuit per block, and the top level `readout` |
| `rtl/` | The sequencer and its testbenches |
| `model/` | The real-number SystemVerilog model of the channel and the block runs that set its parameters |
| `benches/` | ngspice decks and bench scripts, one per bench name of `signoff/readout.toml` |
| `flow/`, `scripts/` | The OpenROAD flow of the sequencer and the command benches |
| `signoff/` | The sign-off configuration, the project's copy of the locked limits and the pending list |
| `doc/` | The design review table, the sequencer's cycle counts and a note for each design failure |
| `tests/` | Checks of the project's own measurement code |
