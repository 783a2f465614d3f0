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

The design is a first cut. Every block exists as transistors and the sequencer as RTL, but several rows of the specification are not met yet, and nothing is drawn. The list of what is open is `signoff/pending`, which `make test` prints.

## Results

Every figure below is from the schematic (no layout is extracted yet) and from `signoff sim signoff/readout.toml BENCH --corner CORNER` runs of the benches named, made while the benches were written. The sequencer's figures are from Icarus and the OpenROAD flow. A row marked open stands in `signoff/pending` with its reason.

| Row | Limit | tt | slow | fast | Bench | State |
|---|---|---|---|---|---|---|
| gain_hi, gain_lo (trimmed) | 19 to 21 dB | 20.03, 20.03 | 20.13, 20.14 | 20.03, 20.01 | ac | met |
| trim code, residual | never an end code | 7, 0.026 dB | 1, 0.125 dB | 14, 0.030 dB | ac | printed |
| f_low | under 100 Hz at fast | 0.18 Hz | 0.35 Hz | 0.015 Hz | ac | met |
| noise_hi | 12 uVrms | 11.83 | 12.07 | 11.84 | noise | open |
| noise_lo (stretch) | 18 uVrms | 16.25 | 16.54 | 16.56 | noise | met |
| pm_dm_hi, pm_dm_lo | 55 deg | 90.9, 90.9 | 91.4, 91.5 | 91.1, 91.4 | stab | met |
| pm_cm_hi | 45 deg | 44.0 | 52.6 | 40.1 | stab | open |
| pm_cm_lo | 45 deg | 60.1 | 66.9 | 57.0 | stab | met |
| idd_hi, idd_lo | 70, 40 uA at tt | 61.5, 36.5 | | | idd | met |
| thd_hi, thd_lo | -60 dB at slow, 0 and 70 C | | -27.4 / -25.5, -27.6 / -25.7 | | thd | open |
| mc_gain_hi, mc_gain_lo | 19.5 to 20.5 dB, 40 samples | | 3 samples miss | | mc | open |
| mc_offset_hi, mc_offset_lo | 30 mV, 40 samples | | 1 sample at -39 mV; met | | mc | open, met |
| model_gain | 0.2 dB | 0.007 | 0.014 | 0.010 | model | met |
| input_dc (project) | 50 mV | 31.1 | 67.5 | 0.34 | op | open |
| olg_rest, olg_swing (project) | 80, 70 dB at slow | 59.5, 49.5 | 54.3, 23.7 | 59.3, 54.7 | olg | open |
| pr_swing (project) | 1 Tohm | 0.98 | 1.17 | 0.14 | prlin | open |
| trim_op (project) | converges | 1 | 1 | 1 | trimop | met |
| wcomp trip errors (project) | 10 mV at 1.5 V | 0.25, 0.75 | 0.25, 0.75 | 0.25, 0.75 | wcomp | met |
| mc wcomp trip errors (project) | 10 mV, 40 samples | | worst 3.25, 3.75 | | wcomp | met |
| logic_bench, logic_reset | 0 | 0, 0 | | | logic | met |
| flow_violations, setup, hold, derate | 0, 0 ns, 0 ns, 5 % | 0, 7996 ns, 0.132 ns, 5 % | | | flow | met |

The whole-channel benches run the transistor channel with the sequencer in d_cosim. The channel bench searches the trim code in one ngspice process and runs the power-up and the tone in a second one, because the Icarus sequencer runs only in the first analysis of a process.

| Row | Limit | tt | slow | fast | Bench | State |
|---|---|---|---|---|---|---|
| tone_hi, tone_lo (and their typical rows) | 19 to 21 dB | 20.05, 20.05 | 20.11, 20.13 | 20.04, 20.02 | channel | met |
| startup (and startup_typ) | 2 ms | no settling | no settling | no settling | channel | open |
| selftest | passes | fails | fails | fails | selftest | open |
| self-test steps, high mode | 356.5 to 448.8 mV | 389.3 | 341.5 | 388.9 | selftest | printed |
| st_catch_high, st_catch_low | 1 | 0, 0 | 0, 0 | 0, 0 | stwindow | open |
| mode_step, mode_settle (stretch) | 10 mV, 1 ms | 0.0003 mV, 0.024 ms | 0.00004 mV, 0.024 ms | 0.0007 mV, 0.024 ms | modestep | met |

Start-up does not settle because the output common mode sits 55 to 61 mV above VCM, outside the 10 mV band, although the differential output settles at once. The self-test fails because the high-edge comparator misjudges in-window steps in the top level, and at slow because the step is below the window. The catch flags count only once the nominal test passes.

### CPU time of the transient benches at slow

| Bench | CPU time of one run |
|---|---|
| thd | 18 s per temperature |
| wcomp | 9.5 s |
| channel | 68 s |
| selftest | 21 s |
| stwindow | 114 s (five transients and the trim deck) |
| modestep | 67 s |

The idd bench (a transient at tt only) takes 16 s.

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

To run one bench at one corner, use `make sim BENCH=ac CORNER=slow`. Other targets are `make logic` (the sequencer's testbenches) and `make flow` (the OpenROAD flow).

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
