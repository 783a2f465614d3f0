# Sequencer

The sequencer rdo_seq (`rtl/rdo_seq.sv`) is the only logic of the readout channel. It holds the charge amplifier in reset at power-up, switches segment B of the OTA on and off without a click, forces the mid trim code during the self-test and runs the self-test itself. It has one clock, CLK at 100 kHz, and every output is a register. You can stop CLK at any time and every output holds.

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

MODE, TEST and TRIM pass through two-stage synchronisers. A new TRIM code is taken only once it has read the same on two edges, so a code that changes bit by bit is never applied halfway.

## Cycle counts

In the tables below, edge 0 is the first rising edge of CLK after the pin that starts the sequence has changed. Each entry gives the edge at which the output changes.

### Power-up

RST_N low sets AMP_RST, clears DONE, PASS and FAIL, turns segment B off and applies the mid trim code. You must hold RST_N low until VDD is up and CLK has given at least one rising edge.

| Edge after RST_N rises | Event |
|---|---|
| 4 | SEG_ON rises (high mode) and TRIM_EFF takes the TRIM code |
| 6 | SEG_CON rises (high mode) |
| 8 | AMP_RST falls |
| 9 | DONE rises |

A rise of TEST before DONE is ignored. TEST must be seen low after power-up before a test can start.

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

RST_N low at any time clears the test at once and restarts the power-up sequence.

## Verification

Two Icarus testbenches cover the sequencer. You run both with `make logic`, which calls `scripts/logic_bench.sh` and builds them under `build/logic/`.

| Testbench | Result line | What it checks |
|---|---|---|
| `rtl/rdo_seq_tb.sv` | `failures = N` | Every sequence above against a behavioural model of the amplifier and comparators, with steps in the window and moved 3 dB and 6 dB out of it, aborts by TEST and MODE at every cycle, RST_N during a test and a stopped CLK |
| `rtl/rdo_seq_reset_tb.sv` | `reset_unknown = N` | Outputs that are unknown after reset with the inputs unknown, with CLK stopped and running |

The script fails with no result line when a tool is missing, a testbench does not compile or a result line is missing.

## Simulation in ngspice

The d_cosim model loads `build/rtl/rdo_seq.vvp`, which `make rtl` builds. Note the following when you write a deck that includes the top level.

- An Icarus model runs once per ngspice process. The transient that carries the readout must be the first analysis of the deck, because every later analysis runs with the logic dead and ngspice gives only a warning.
- The Icarus model sees RST_N only at a CLK edge or at a fall of RST_N, because the level at time 0 reaches it as no event. Hold RST_N low over at least one rising CLK edge, as the power-up section requires.
- ngspice reads the path of the model in lower case, so the project must sit in a path without capitals.
- The bridges sample at half of the deck's `vdd` parameter and drive the buffers to `vdd`.
