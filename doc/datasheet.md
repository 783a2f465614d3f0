# MEMS-microphone readout channel

This channel reads one dual-backplate MEMS microphone. A fully differential charge amplifier turns the sensor's charge into a differential voltage with a gain of 20 dB, from one supply of 1.5 to 1.95 V over 0 to 70 C in SKY130. You can halve the amplifier's OTA current in low mode, which costs about 3 dB of noise, and you can change mode while sound plays without a click. A production self-test injects a known charge of each polarity in both modes and judges the output with a pair of clocked window comparators, so a tester reads one PASS or FAIL pin.

The channel contains the charge amplifier rdo_amp (two OTA segments, common-mode feedback, the feedback capacitors with their trim array, pseudo-resistor DC feedback and reset switches), a bias generator, one resistor string for the self-test step, both thresholds and VCM, the test-charge injector, two window comparators and the sequencer rdo_seq. The amplifier core is drawn, and every figure of it below comes from its extracted layout.

## Pins

| Pin | Direction | Function |
|---|---|---|
| VDD, VSS | supply | 1.5 to 1.95 V, shared by the analog blocks and the logic |
| IREF | in | Bias current, 1 uA into the pin |
| VREF | in | Reference voltage, 1.2 V, which sets VCM, the test step and both thresholds. The resistor string of rdo_refdiv loads the source and draws 5.3 uA at tt (`vref_ua` of the idd bench in the CI run of commit 72066a8, extracted) |
| INP, INN | in | Sensor backplates |
| OUTP, OUTN | out | Differential output, common mode at VCM (about 0.8 V) |
| CLK | in | 100 kHz clock for the sequencer and the comparators, may stop |
| RST_N | in | Power-up reset, active low |
| MODE | in | 1 selects high mode, 0 low mode |
| TEST | in | A rise starts a self-test, a fall aborts it |
| TRIM[3:0] | in | Gain trim code, 8 is the mid code |
| PASS, FAIL | out | Verdict of the last self-test |
| DONE | out | The channel has settled in the selected mode and trim |

## Operating conditions

| Item | Value |
|---|---|
| Supply | 1.5 to 1.95 V |
| Temperature | 0 to 70 C |
| Sensor | 1 pF from each backplate to its input, with up to 0.5 pF from each input to ground |
| Load | 2 pF from each output to ground |
| Bias | IREF 1 uA, VREF 1.2 V |
| Clock | 100 kHz while the sequencer acts |

## Using the channel

### Power-up

Hold RST_N low until VDD is up and CLK has given at least one rising edge. When you release RST_N, the sequencer resets the amplifier, holds its pseudo-resistors at their lowest value for 10 edges and then lets an analog ramp return them to their normal value of 1.3 to 3.5 Tohm. The amplifier settles in silence within 0.14 ms, but it high-passes the input until the ramp has ended. A detector ends the ramp about 13.7 ms after power-up at fast 0 C, 18.7 ms at fast, 23.6 ms at tt, 30.4 ms at slow and 39.2 ms at slow 70 C, and DONE rises 12 to 13 CLK edges later. If the detector never fires, a watchdog ends the ramp after 9000 CLK edges (90 ms). You must wait for DONE before you rely on the gain. CLK may stop while the ramp runs, but it must run for DONE to rise.

Note that the channel does not yet meet the specification's start-up within 2 ms when a tone plays from power-up. Over 2 to 3 ms after power-up a 1 kHz tone comes out 13 to 27 dB below its settled level (see the open rows). In silence the output has settled by 0.14 ms.

A tone that already plays at power-up leaves little offset at 1 kHz, because the ramp sweeps the pseudo-resistors slowly down through the audio band. With a 40 mV peak tone from time zero, at the worst of four phases of the tone at the release, the output averages at most 2.8 mV over 2 to 3 ms after power-up on the corners and 12.3 mV at fast 0 C. The offset that a 1 kHz tone leaves 1 ms after DONE is 1.0 to 16.1 mV. Lower tones leave more, because the ramp ends while the corner is still some tens of hertz. A 300 Hz tone leaves 11 to 29 mV and a 100 Hz tone 68 to 298 mV, which decay with the pseudo-resistors' time constant of 0.13 to 0.35 s (`make startsound-tones`, extracted core).

### Changing mode

Change MODE at any time after DONE. The sequencer turns segment B's bias and its output cascodes on or off one at a time, two CLK edges apart. At the mid trim code the output steps by 2 to 3.5 mV on the corners, and by more at a lower code, which raises the gain. Over mismatch the step can reach tens of millivolts (see the open rows). The step settles in 0.045 to 0.070 ms on the corners (CI run of commit 72066a8, extracted).

### Trimming the gain

The gain is the sensor capacitance over the feedback capacitance, so it follows the absolute value of the MIM capacitors. TRIM[3:0] adds binary-weighted feedback capacitance, from about 0.63 to 1.33 of the mid code, in steps of about 4.6 % (0.4 to 0.6 dB). Find the code at test by measuring the gain, and write it to TRIM. A new code is taken once it has read the same on two CLK edges. On the corners the code that gives 20 dB lies between 4 and 12.

### Running the self-test

Raise TEST after DONE. The sequencer resets the amplifier, forces the mid trim code, injects a positive and a negative charge step in each mode and strobes both comparators for each. PASS or FAIL latches when the test ends, and DONE rises again with the user's mode and trim restored. The step (about 390 mV at the output) is the ratio of on-chip capacitors, so it tracks over the corners, and the window is 356.5 to 448.8 mV. A step 2 dB outside the window either way fails. A fall of TEST aborts the test, and a TEST held high from power-up never starts one.

## Performance

The figures below come from the CI run of commit 55ab8c2 (`signoff run` of `signoff/readout.toml`, spec/table.md). Extracted means the extracted layout of rdo_amp with the schematics of the other analog blocks, schematic means schematics only, and model means the real-number model. Slow is ss at 1.5 V and 0 C, fast is ff at 1.95 V and 70 C, both with the passives at their matching extremes, and tt is 1.8 V and 27 C.

| Parameter | Condition | tt | slow | fast | Limit | Source |
|---|---|---|---|---|---|---|
| Gain, trimmed | 1 kHz, high and low mode | 19.83 dB | 20.19 dB | 19.88 dB | 19 to 21 dB | extracted |
| Low-frequency corner | -3 dB, both modes | | | 1.22 Hz | 100 Hz | extracted |
| Input-referred noise | 300 Hz to 10 kHz, high mode | 8.6 uVrms | 8.2 uVrms | 9.3 uVrms | 12 uVrms | extracted, .noise |
| Input-referred noise | 300 Hz to 10 kHz, low mode | 11.5 uVrms | 10.9 uVrms | 13.0 uVrms | 18 uVrms | extracted, .noise |
| THD | 0.8 Vpp, 1 kHz, high mode, 0 C and 70 C | | -69.7, -62.4 dB | | -60 dB | extracted |
| THD | 0.8 Vpp, 1 kHz, low mode, 0 C and 70 C | | -70.0, -63.3 dB | | -60 dB | extracted |
| Phase margin, main loop | high and low mode | 88.6, 89.2 deg | 87.3, 88.5 deg | 88.9, 89.6 deg | 55 deg | extracted |
| Phase margin, common-mode loop | high and low mode | 52.8, 64.9 deg | 55.7, 66.3 deg | 52.4, 65.9 deg | 45 deg | extracted |
| Supply current | VDD pin with the 1 uA IREF, high and low mode, after DONE | 62.3, 37.2 uA | | | 70, 40 uA | extracted |
| Start-up in silence | supply ramp to settled output | 0.135 ms | 0.135 ms | 0.135 ms | 2 ms | extracted |
| Gain in sound at 2 ms | 2 to 3 ms, 40 mV peak 1 kHz tone from power-up, against the settled gain | -21.7 dB | -13.4 dB | -26.9 dB | within 1 dB (not met) | extracted |
| Start-up in sound | 2 to 3 ms, 40 mV peak 1 kHz tone from power-up, worst of four phases | 1.5 mV | 2.1 mV | 2.8 mV, and 12.3 mV at 0 C | 20 mV | extracted |
| Mode-change step | silent input, mid trim code | 2.3 mV | 3.4 mV | 3.1 mV | 10 mV (stretch) | extracted |
| Gain over mismatch | 40 samples at 0 C and 70 C | | 20.13 to 20.20 dB | | 19.5 to 20.5 dB | extracted |
| Untrimmed output offset | 40 samples at 0 C, high and low mode | | -2.4 to 3.0, -4.5 to 3.2 mV | | 30 mV | extracted |
| Untrimmed output offset | 40 samples at 70 C, high and low mode | | -7.0 to 7.2, -13.0 to 9.5 mV | | 30 mV | extracted |
| Self-test | corners, and 40 samples at 0 C and 70 C | pass | pass | pass | pass | extracted |
| Self-test steps | four steps at the strobes | 389.6 to 393.2 mV | 377.8 to 380.2 mV | 400.4 to 405.3 mV | 356.5 to 448.8 mV | extracted |
| Comparator trip error | 1.5 V, and 40 samples at slow | 0.25, 0.75 mV | worst 3.75 mV | 0.25, 0.75 mV | 10 mV | schematic |
| Model agreement | gain at 1 kHz, worse mode | 0.006 dB | 0.009 dB | 0.008 dB | 0.2 dB | model against extracted |
| Model noise agreement | 300 Hz to 10 kHz, both modes | -0.28, +0.14 dB | -0.26, +0.17 dB | -0.31, +0.09 dB | 1 dB | model against extracted, `records/model-noise.md` |
| Signal-to-noise ratio | 0.8 Vpp, 300 Hz to 10 kHz and A-weighted, high mode | 70.6, 70.2 dB | | | | model, `records/model-snr.md` |
| Signal-to-noise ratio | the same, low mode | 67.9, 67.6 dB | | | | model, `records/model-snr.md` |

The model's noise and signal-to-noise records were made on an earlier commit, fad5073, before the changes of the CMFB mirror, the bias P line and the input replica, and were not made again.

## Curves

Each plot is generated by `make datasheet` (`scripts/datasheet.py`) from its own simulations, and names the commit and corner of its run in its lower corner. The layout picture is generated by `make layout-png`.

![Gain and phase](datasheet/gain_phase.png)

![Noise density](datasheet/noise_density.png)

![THD against amplitude](datasheet/thd_amplitude.png)

![Power-up and mode change](datasheet/power_up_mode.png)

The channel bench stops CLK between power-up and its restart after the ramp end to save simulation time, so in this plot DONE rises at the clock's restart and not 13 edges after RAMP_END, as it does with a running clock. Here the ramp ends at 22.8 ms and CLK restarts at 33 ms.

![Self-test steps](datasheet/selftest_steps.png)

## Open rows

These rows are not met. startup_gain stands in `signoff/pending` after six recorded attempts, the two open-loop gain rows after four, and the mismatch row of the mode step is a stretch row, which gates nothing.

| Row | Figure | Limit |
|---|---|---|
| Gain over 2 to 3 ms after power-up with a tone playing, against the settled gain | -26.9 dB at fast, -21.7 dB at tt, -13.4 dB at slow | within 1 dB |
| OTA open-loop gain at rest (project) | 72.9 dB at slow | 80 dB |
| OTA open-loop gain at 0.2 V swing (project) | 69.3 dB at slow | 70 dB |
| Mode-change step over 40 mismatch samples at the mid trim code (stretch) | up to 53.0 mV at slow | 10 mV |

## Layout

![rdo_amp layout](rdo_amp_layout.png)

The core measures about 0.11 mm2. Its input pairs, output stages, feedback capacitors and pseudo-resistor networks are matched as `doc/layout.md` describes.
