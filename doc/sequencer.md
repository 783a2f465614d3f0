# Sequencer

The sequencer rdo_seq (`rtl/rdo_seq.sv`) is the only logic of the readout channel. It holds the charge amplifier in reset at power-up and times the start-up ramp of its pseudo-resistors, switches segment B of the OTA on and off without a click, forces the mid trim code during the self-test and runs the self-test itself. It has one clock, CLK at 100 kHz, and every output is a register. You can stop CLK at any time and every output holds.

In the top level (`ip/readout.spice`) the sequencer runs in ngspice as an XSPICE d_cosim model in Icarus, and each output reaches the analog blocks through a sky130_fd_sc_hd__buf_1 supplied from VDD.

## Ports

| Port | Direction | Function |
|---|---|---|
| CLK | in | 100 kHz clock, may stop |
| RST_N | in | Asynchronous reset, active low, released on a CLK edge |
| MODE | in | 1 selects high mode (segment B on) |
| TEST | in | A rise starts one self-test, a fall aborts it |
| TRIM[3:0] | in | Gain trim code |
| CMP_LO, CMP_HI | in | Latched outputs of the low-edge and high-edge comparators |
| RAMP_END | in | End of the pseudo-resistor ramp, from the detector in rdo_bias, asynchronous |
| AMP_RST | out | Resets the charge amplifier (shorts Cf) |
| SEG_ON | out | Biases segment B |
| SEG_CON | out | Connects the output cascodes of segment B |
| TRIM_EFF[3:0] | out | Trim code applied to the Cf array |
| INJ_P, INJ_N | out | Bottom-plate select of the injector (1 is VSTP, 0 is VSTN) |
| CMP_CLK | out | Strobe, both comparators latch on its rising edge |
| CMP_EN | out | Powers the comparator preamplifiers |
| REF_SWAP | out | Swaps the threshold taps for the negative step |
| PASS, FAIL | out | Verdict of the last self-test |
| DONE | out | The channel is settled in the user's mode and trim |
| PR_BOOST | out | 1 holds the feedback pseudo-resistors at their lowest value |
| PR_RAMP | out | 1 lets the analog ramp of the pseudo-resistors run, and its fall cuts the remaining boost |

MODE, TEST, TRIM and RAMP_END pass through two-stage synchronisers. A new TRIM code is taken only once it has read the same on two edges, so a code that changes bit by bit is never applied halfway.

## Cycle counts

In the tables below, edge 0 is the first rising edge of CLK after the pin that starts the sequence has changed. Each entry gives the edge at which the output changes.

### Power-up

RST_N low sets AMP_RST, PR_BOOST and PR_RAMP, clears DONE, PASS and FAIL, turns segment B off and applies the mid trim code. You must hold RST_N low until VDD is up and CLK has given at least one rising edge.

After the release of AMP_RST the pseudo-resistors are held at their lowest value (boost) for BOOST_HOLD edges. The fall of PR_BOOST starts the analog ramp, which raises them towards their normal value, and the detector in rdo_bias raises RAMP_END when the ramp is over, 18.5 to 29.0 ms after power-up on the corners and 39.2 ms at slow 70 C (extracted core). PR_RAMP then falls and cuts whatever boost is left, and DONE rises RAMP_SETTLE edges later.

| Edge after RST_N rises | Event |
|---|---|
| 4 | SEG_ON rises (high mode) and TRIM_EFF takes the TRIM code |
| 6 | SEG_CON rises (high mode) |
| 8 | AMP_RST falls |
| 18 | PR_BOOST falls |
| n + 2 | PR_RAMP falls, where n is the first edge from 19 on at which RAMP_END is high |
| 9008 | PR_RAMP falls if RAMP_END has not ended the ramp before (watchdog) |
| PR_RAMP edge + 10 | DONE rises |

For example, when RAMP_END rises 7.005 ms after PR_BOOST falls, it arrives between edges 718 and 719, PR_RAMP falls at edge 721 and DONE rises at edge 731.

The counts are localparams in `rtl/rdo_seq.sv`. The ramp is counted from the release of AMP_RST, so all three events move with the release when segment B is still switching.

| Localparam | Value | Edges |
|---|---|---|
| BOOST_HOLD | 10 | From the fall of AMP_RST to the fall of PR_BOOST |
| RAMP_LIMIT | 9000 | From the fall of AMP_RST to the latest fall of PR_RAMP |
| RAMP_SETTLE | 10 | From the fall of PR_RAMP to the rise of DONE |

The detector reads the empty ramp capacitor as an ended ramp, so RAMP_END is high after reset until the capacitor has charged under PR_BOOST. The sequencer therefore drops RAMP_END while PR_BOOST is high and takes its first sample at edge 19. RAMP_END must be low by then, one CLK period after PR_BOOST falls, or the ramp ends at edge 21.

RAMP_END is not filtered. A pulse that begins and ends between two edges is missed, while a pulse that spans an edge ends the ramp, however short it is.

The watchdog counts CLK edges, not time. At 100 kHz it ends the ramp 90 ms after the release of AMP_RST, which is longer than the slowest ramp, 39.2 ms at slow 70 C without mismatch (extracted core). It is meant for a detector that never fires.

You can stop CLK at any time during the ramp and every output holds, but the ramp itself is analog and runs on. RAMP_END can therefore rise while CLK is stopped. You must restart CLK for PR_RAMP to fall and DONE to rise. When RAMP_END is already high at the restart, PR_RAMP falls on the third edge after it and DONE ten edges later.

A change of MODE during the ramp switches segment B as in idle, without an AMP_RST pulse, and does not move PR_RAMP or DONE. A rise of TEST before DONE is ignored when at least one CLK edge lies between it and the edge at which DONE rises. TEST must then be seen low after DONE before a test can start. A rise within the last period before DONE starts a test two edges after DONE.

Only the power-up sequence uses the boost. PR_BOOST and PR_RAMP stay low through self-tests, aborts and mode changes until the next RST_N.

### Mode and trim change

In idle, a change of MODE switches segment B one control at a time. SEG_ON rises at edge 2 and SEG_CON at edge 4 when segment B is turned on. SEG_CON falls at edge 2 and SEG_ON at edge 4 when it is turned off. A new TRIM code is applied at edge 2. Neither pulses AMP_RST.

### Self-test

A rise of TEST starts the test at edge 2. The mid code (8) is forced and the preamplifiers are powered. Each of the four steps pre-positions the injector plates under AMP_RST, releases AMP_RST, flips both plates and strobes both comparators one cycle (10 us) after the flip. The step settles with a time constant of about 0.26 us in low mode, so the strobe comes well after the 2 us that the amplifier needs. The sequencer reads the comparators on the next edge, takes the verdict and closes AMP_RST again.

| Step | Mode | Polarity | AMP_RST falls | INJ_P, INJ_N flip | CMP_CLK rises | Verdict read, AMP_RST rises |
|---|---|---|---|---|---|---|
| 1 | high | positive | 8 | 9 (to 1, 0) | 10 | 11 |
| 2 | high | negative | 13 | 14 (to 0, 1) | 15 | 16 |
| 3 | low | positive | 22 | 23 (to 1, 0) | 24 | 25 |
| 4 | low | negative | 27 | 28 (to 0, 1) | 29 | 30 |

The other events of a test started in low mode are listed below.

| Edge | Event |
|---|---|
| 2 | DONE, PASS and FAIL fall, CMP_EN and AMP_RST rise, INJ_N rises (positive pre-position) |
| 3 | TRIM_EFF is forced to 8, SEG_ON rises |
| 5 | SEG_CON rises |
| 11 to 16 | REF_SWAP is high for step 2 |
| 17 | SEG_CON falls |
| 19 | SEG_ON falls |
| 25 to 30 | REF_SWAP is high for step 4 |
| 30 | INJ_N falls (injector idle), CMP_EN falls, AMP_RST stays high |
| 31 | TRIM_EFF and segment B return to the user's settings under AMP_RST |
| 35 | AMP_RST falls |
| 36 | DONE rises, with PASS or FAIL |

A test started in high mode has the same timing, but segment B is already on at edge 2 and is turned back on at edges 31 (SEG_ON) and 33 (SEG_CON). AMP_RST is never released within two edges of a segment change.

The positive step assumes that a charge pushed into INP raises OUTP - OUTN, which holds when Cf connects OUTP to INN.

### Verdict

A step passes when both judged bits are 1. Each bit is the comparator output XORed with REF_SWAP, because the swapped taps invert both comparators for the negative step.

| Step | OUTP - OUTN | REF_SWAP | CMP_LO | CMP_HI | Judged bits | Verdict |
|---|---|---|---|---|---|---|
| Positive, in the window | 356.5 to 448.8 mV | 0 | 1 | 1 | 1, 1 | pass |
| Positive, too large | above 448.8 mV | 0 | 1 | 0 | 1, 0 | fail |
| Positive, too small | below 356.5 mV | 0 | 0 | 1 | 0, 1 | fail |
| Negative, in the window | -448.8 to -356.5 mV | 1 | 0 | 0 | 1, 1 | pass |
| Negative, too large | below -448.8 mV | 1 | 0 | 1 | 1, 0 | fail |
| Negative, too small | above -356.5 mV | 1 | 1 | 0 | 0, 1 | fail |

PASS rises with DONE when all four steps passed, and FAIL otherwise. Both hold until the next test or RST_N.

## Ending and aborting a test

Every test ends with the injector idle (INJ_P and INJ_N low) under an AMP_RST pulse, so no injected charge is left on Cf. A fall of TEST or a change of MODE during the test aborts it. The abort takes effect on the third edge after the pin changes, with the same idle state as the normal end, and FAIL is latched. AMP_RST is released five edges later, or later still if segment B is still switching, and DONE rises on the next edge.

A TRIM change during the test does not abort it. The new code, and the new mode after an abort, are applied under the closing AMP_RST pulse, so DONE means that the channel is settled in the settings on the pins. A rise of TEST during the closing pulse starts the next test as soon as DONE has risen.

RST_N low at any time clears the test at once and restarts the power-up sequence. PR_BOOST and PR_RAMP rise at once, also in the middle of the ramp.

## Verification

Two Icarus testbenches cover the sequencer. You run both with `make logic`, which calls `scripts/logic_bench.sh` and builds them under `build/logic/`.

| Testbench | Result line | What it checks |
|---|---|---|
| `rtl/rdo_seq_tb.sv` | `failures = N` | Every sequence above against a behavioural model of the amplifier and comparators, with steps in the window and moved 3 dB and 6 dB out of it, aborts by TEST and MODE at every cycle, RST_N during a test and a stopped CLK |
| | | The power-up edges against a model of the ramp detector, with RAMP_END rising 7 ms and 20 ms after PR_BOOST falls, the charge ending just before edge 18, just before edge 19 and just after edge 19, the watchdog with CLK stopped for 30 ms on the way, RAMP_END pulses between two edges and across one, CLK stopped through the whole ramp and in its middle, RST_N at five points of the ramp, TEST and MODE during the ramp, and no rise of PR_BOOST or PR_RAMP without RST_N |
| `rtl/rdo_seq_reset_tb.sv` | `reset_unknown = N` | Outputs that are unknown after reset with the inputs unknown, with CLK stopped and running, and through the end of the ramp with RAMP_END unknown until PR_BOOST falls |

The ramp edges are written as numbers in `rtl/rdo_seq_tb.sv`, so a new value of a localparam must be carried into the testbench and into this guide.

The script fails with no result line when a tool is missing, a testbench does not compile or a result line is missing.

## Simulation in ngspice

The d_cosim model loads `build/rtl/rdo_seq.vvp`, which `make rtl` builds. Note the following when you write a deck that includes the top level.

- An Icarus model runs once per ngspice process. The transient that carries the readout must be the first analysis of the deck, because every later analysis runs with the logic dead and ngspice gives only a warning.
- The Icarus model sees RST_N only at a CLK edge or at a fall of RST_N, because the level at time 0 reaches it as no event. Hold RST_N low over at least one rising CLK edge, as the power-up section requires.
- ngspice reads the path of the model in lower case, so the project must sit in a path without capitals.
- The bridges sample at half of the deck's `vdd` parameter and drive the buffers to `vdd`.
