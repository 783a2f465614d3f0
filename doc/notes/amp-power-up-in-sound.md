# Power-up in sound

## Failure

A scratch transient of the amplifier alone at slow, 1.5 V and 0 C, with VDD ramped in 20 us, a 40 mV peak 1 kHz tone at the sensor source from time zero and the reset released at its peak (250 us), left the differential output at an average of -389 mV from 2 to 4 ms, swinging from 0 to -745 mV, with the common mode 163 mV below VCM. The offset did not decay within the run.

## Cause

The reset stores the instantaneous input on Cf. The pseudo-resistors' gate nodes are pulled up with VCM at power-up through the replicas' gate capacitance and discharge only with the 0.5 pA replica current, so for about a second after power-up the pseudo-resistors are far above their final resistance, not below it.

## Attempt

The startsound bench powers the whole channel up with a 40 mV peak tone from time zero and the sequencer's reset released at its peak (135 us), and prints the differential output averaged over the period from 2 to 3 ms. With the present design it reads 334.5, 377.8 and 423.5 mV at slow, tt and fast.

A first attempt added a boost to rdo_bias on a new sequencer output, PR_FAST, high from RST_N until DONE. While it is high, four units copy the 25 nA line into IPR and the pseudo-resistors drop to about 0.4 Gohm. When it falls, a 1.2 pF capacitor charged by 82 pA releases the boost so that it decays by e about every 0.6 ms. With it the bench read 3.0, 12.3 and 32.3 mV at slow, tt and fast. The ramp was still running when the selftest bench started its test at 252 us, so the steps fell from 398.7 mV to 382.5 and 388.6 mV at tt, and the tone gain at 2 ms moved by 0.17 dB. The attempt was not adopted.

## Fix

A reset released in sound leaves the tone's instantaneous value on Cf, and only a
slow sweep of the high-pass corner past the tone removes it without leaving a new
offset. The offset that stays is roughly the tone times the ratio of the corner to
the tone frequency at the moment the sweep stops, so the corner must be well below
50 Hz before the boost ends.

The boost is now adopted after every power-up reset, with DONE after it.

- rdo_seq holds PR_BOOST high from RST_N until 10 edges after AMP_RST falls.
  While it is high, rdo_bias charges a 1 pF ramp capacitor to the level of a
  diode-connected nfet at 6 nA.
- When PR_BOOST falls, the diode discharges the capacitor, so its current falls as
  C n Vt / t. 48 copies of the diode sink current from each gate network's first
  node and from its gate line, so the pseudo-resistor current rises with the square
  of the ramp current and the corner falls roughly as 1/t^2.
- A detector of eight diode copies against one 41 pA unit ends the ramp when the
  diode current falls below 5 pA. It grounds the ramp line, opens each group of
  copies, and raises RAMP_END. rdo_seq lowers PR_RAMP when it sees RAMP_END and
  raises DONE 10 edges later (doc/sequencer.md). CLK may stop while the ramp runs.

The cut comes at a fixed ratio of ramp current to I1, so it leaves the same small
fraction of the tone at every corner, while its time follows the corner. A first
version cut on a count of 680 edges, about 7 ms, and left 11 to 18 mV after the cut
at tt, slow and fast. A detector at 10 pA cut at 4.9 to 7.2 ms and left 15 to
44 mV. At 5 pA the amplifier alone (schematic, reset released at the tone's peak)
gave these figures.

| Condition | Ramp end | 2 to 3 ms | After the cut | Tone at 2 to 3 ms |
|---|---|---|---|---|
| tt, 27 C | 11.1 ms | 3.2 mV | 3.8 mV | 217 mV |
| slow, 0 C | 14.2 ms | 3.4 mV | 5.3 mV | 150 mV |
| fast, 70 C | 9.1 ms | 10.1 mV | 2.2 mV | 303 mV |
| slow, 70 C | 18.5 ms | 4.7 mV | 3.0 mV | 41 mV |
| tt, 70 C | 12.9 ms | 9.0 mV | 4.7 mV | 119 mV |
| fast, 0 C | 6.8 ms | 70.9 mV | 16.8 mV | 406 mV |

The tone is still attenuated at 2 to 3 ms, because the corner is then near 1 kHz,
and you must wait for DONE before you rely on the gain. Fast at 0 C, a crossing of
the ranges, misses the 20 mV of the startup_sound row in the 2 to 3 ms window,
because the sweep is fastest there. It is listed in signoff/pending.

The number of copies sets the sweep. In the 2 to 3 ms window 24 copies left 10.7 to
79.1 mV and 36 copies 49.6 to 71.9 mV, so 48 were kept.

Three failures were met on the way.

- A first ramp had a minimum-length charge switch. At fast its leakage held the
  ramp capacitor at 0.27 V, the boost never ended, and the tone was suppressed to
  8 mV. The charge and cut switches are now L=2.
- With 3 nA of charge current the capacitor did not reach the diode's level at slow
  before PR_BOOST fell, and 152 mV stayed at 2 to 3 ms. The charge current is now
  6 nA and PR_BOOST is held 10 edges after the reset.
- A first gate network ran at 5 pA with a follower of four W=1 L=20 units on its
  first node. During the supply ramp the follower's gate-to-well capacitance lifted
  that node to 1.28 V, and it came back at 5 pA, over tens of milliseconds. The
  network now runs at 41 pA and the boost holds its nodes low through the supply
  ramp.
- The first cut opened the sources of the boost copies and left their drains on
  the network nodes. A review run of one copy with its switch off at fast 70 C
  showed 0.4 to 0.8 pA of leakage, 18 to 37 pA for 48 copies against a 41 pA node
  (design review, P5). Each group of copies now reaches its node through its own
  L=1 switch on the drain side, and the op bench at fast 70 C read 1.55 Tohm
  against 1.43 Tohm before, in the version of the network of that time.

In the whole channel, in the CI run of commit 47500bb (schematic), the startsound bench read 1.8, 2.9 and 16.2 mV over 2 to 3 ms at tt, slow and fast, and 8.6, 8.2 and 5.6 mV over the millisecond from 1 ms after DONE.

Over 40 mismatch samples at slow (startsound bench with the row given 40 samples in a scratch configuration, outside CI), the 2 to 3 ms average spread from 0.03 to 23.5 mV at 0 C and from 1.3 to 8.9 mV at 70 C, and the offset after DONE reached 49.9 mV at 0 C and 29.0 mV at 70 C. The cut comes at a fixed ratio of ramp current to I1 only as far as the detector, the ramp diode and each network's I1 match, and the three networks' boosts differ by their mismatch, so the two sides freeze different fractions of the tone. 12 samples at 70 C ended their ramp after the bench's 22.4 ms. This stays open.

## Fast and cold

The crossing of fast transistors with 0 C, outside the locked corners, left 70.9 mV over 2 to 3 ms for the amplifier alone on the schematic, and 48.3 mV for the whole channel on the extracted core, against the 20 mV of startup_sound. The copies' current falls as the ramp capacitor's charge over n Vt, so the pseudo-resistors' corner falls as (C n Vt / t) squared and passes 1 kHz earliest, and sweeps fastest there, where Vt is least. A tone then freezes a larger share of its charge as offset.

Doubling the boost copies (96 a group) left 1.1 mV at 2 to 3 ms in a scratch run of the amplifier alone at fast 0 C, but the stronger boost left 78 mV once the ramp was cut, so it was not adopted. A ramp capacitor of 1.4 pF (W=26.5) in place of 1 pF left 9.9 mV, and 1.8 pF left 2.5 mV, with the ramp ending 1.2 and 1.34 times later. The 1.4 pF capacitor was adopted, so the latest ramp end (slow 70 C with mismatch) stays near 36 ms. The watchdog RAMP_LIMIT of rdo_seq rose from 4000 to 6000 edges (60 ms at 100 kHz), and the benches restart their clocks later. In `signoff sim` runs of the startsound bench on the extracted core, the row reads 7.2 mV at fast 70 C and 11.0 mV at fast 0 C, which is now the row startup_sound_cold.

Over 40 mismatch samples at slow, on the extracted core with the 1.4 pF ramp capacitor (startsound bench with 40 samples, `signoff sim` outside CI), the 2 to 3 ms average reaches 5.0 mV at 0 C and 3.8 mV at 70 C, against 23.5 and 8.9 mV on the schematic with 1 pF, so the case is closed. The offset one millisecond after DONE still reaches 35 mV at 0 C, which no row judges. At 70 C the bench's clock restart at 25 ms comes before the ramp end of most samples, so their DONE and that offset were not measured there.

## Start-up within 2 ms, with a tone at any phase

### Failure

The row startup_gain asks that the 1 kHz gain over 2 to 3 ms after power-up is within 1 dB of the settled gain, with the tone playing from time zero. The startsound bench now also runs the start at four phases of the tone at the release (90, 180, 270 and 0 degrees) and judges startup_sound at the worst one. With the 1.4 pF ramp capacitor the amplifier alone (extracted core, scratch deck run through `signoff sim`) read the following, as the worst phase's offset over 2 to 3 ms and the gain over 2 to 3 ms against the tone 14 to 16 ms after power-up.

| Condition | Offset, worst phase | Gain over 2 to 3 ms |
|---|---|---|
| tt, 27 C | 6.9 mV | -15.3 to -17.4 dB |
| slow, 0 C | 4.0 mV | -11.9 to -12.7 dB |
| fast, 70 C | 11.1 mV | -15.9 to -17.9 dB |
| fast, 0 C | 49.8 mV | -4.6 to -6.5 dB |

The whole channel at fast and 0 C printed 49.4 mV and -6.6 dB, so startup_sound_cold was met only at the single phase that the bench ran before.

### Cause

An .ac run of the amplifier with the ramp diode's current forced from outside measured the high-pass corner against that current. From 5 to 20 pA the corner rises as the current to the power 2.4, because both network nodes are boosted and the Ib node's boost runs into the follower's 3 nA. At 10 pA the corner reads 99 Hz at fast 70 C, 120 Hz at fast 0 C, 140 Hz at tt, 218 Hz at slow 70 C and 224 Hz at slow 0 C. The diode discharges the ramp node as C n Vt / t, and the node holds about 1.8 pF of copy gates and wiring besides the ramp capacitor, so the corner falls roughly as t to the power -2.4.

Every sweep fast enough to bring the gain within 1 dB by 2 ms passes 1 kHz between 1 and 1.5 ms, and leaves 30 to 90 mV of the tone frozen on Cf at the worst phase. The frozen offset changes sign with the tone's phase, so it is the tone's value at the moment the sweep outruns the corner. The pseudo-resistor pair carries at most its bias current once a few n Vt lie across it, while the output swings 200 mV a side, so the offset decays several times more slowly than the small-signal corner implies. A behavioural model with a saturating feedback current left 20 to 90 mV for every law from 1/t to t^-2.4, against 5 to 25 mV with a linear one.

### Attempts

Each row gives the worst offset over the four phases and the gain over 2 to 3 ms at tt, slow, fast and fast 0 C, from the amplifier alone with the reset released 135 us after power-up.

| Attempt | Offset, worst phase (mV) | Gain over 2 to 3 ms (dB) | Ramp end |
|---|---|---|---|
| 1. Ramp diode of three fingers, detector of 16 copies, so the copies carry a third of the diode current | 32.1, 12.4, 64.6, 29.7 | -0.22 to -0.28, -0.15 to -0.22, -0.36 to -0.58, -0.22 to -0.29 | 8.1 to 12.8 ms |
| 2. Ramp diode of two fingers | 64.0, 41.2, 73.5, 40.2 | -1.7 to -2.2, -1.6 to -2.0, -2.2 to -2.9, -0.4 to -0.7 | 11.6 to 15.7 ms |
| 3. Boost copies of the Ib nodes cut from 48 to 8 fingers (schematic copy of the core), for a law closer to 1/t | 25.4, 8.2, 64.1, 86.2 | -0.01 to 0.07, 0 to 0.2, -0.05 to 0, 0 to 0.07 | 6.9 to 15.5 ms |
| 4. With 2.45 pF, a 41 pA sink from the pseudo-resistor line on the ramp node, for an earlier end | 11.6, 5.1, 27.7, 109.7 | -13 to -16, -12 to -13, -10 to -14, -1.9 to -3.4 | 4.3 to 6.9 ms |
| 5. Ramp capacitor 1.8 pF | 7.4 at fast, 33.2 at fast 0 C | -19 to -21 at fast, -6.7 to -8.9 at fast 0 C | 11.5 to 15.9 ms |
| 6. Ramp capacitor 2.45 pF (adopted) | 2.1, 2.1, 4.0, 15.7 | -20, -13, -24, -10 to -12 | 13.7 ms at fast 0 C, 29 to 30 ms at slow |

A seventh measurement drove only the I1 nodes' copies, with the Ib nodes unboosted. The corner then stops rising at 70 Hz at slow and 300 Hz at tt, because the follower's shift of about n Vt ln 91 stays between the replica and the gate line, so the network cannot reach the corner that 2 ms needs without its Ib boost.

No setting of the present network meets both rows. The 2.45 pF capacitor is adopted, because it keeps startup_sound and startup_sound_cold met at the worst phase, and startup_gain stays in signoff/pending. A network whose boost moves the corner as 1/t through 3 ms and whose pseudo-resistor stays linear over the output swing is the open design step.

### Lower tones

`make startsound-tones` runs the startsound bench with 100 Hz and 300 Hz tones of 40 mV peak from power-up, at the tone's peak at the release, and prints the offset that each leaves, averaged over one tone period from 1 ms after DONE. The figures below are from that target on commit 55ab8c2 (extracted core, 2.45 pF ramp capacitor).

| Condition | 100 Hz | 300 Hz | 1 kHz (startsound bench) |
|---|---|---|---|
| tt, 27 C | 80.8 mV | 28.7 mV | 4.5 mV |
| tt, 0 C | 77.7 mV | 16.2 mV | |
| slow, 0 C | 68.4 mV | 11.1 mV | 15.4 mV |
| fast, 70 C | 212.8 mV | 20.0 mV | 1.0 mV |
| fast, 0 C | 297.7 mV | 21.2 mV | 16.1 mV |

The detector cuts the ramp when the corner is still some tens of hertz, a sizeable fraction of a 100 Hz tone, so the cut freezes a large part of that tone, and the offset then decays with the pseudo-resistors' time constant of 0.13 to 0.35 s. No row judges these offsets.

### Mismatch

The startsound bench ran over the 40 mismatch samples at slow, at 0 C and at 70 C, in `signoff sim signoff/readout.toml startsound --corner slow --at temp=T --samples 40` outside CI, on commit 55ab8c2 (extracted core). The figures below cover the 40 samples and the nominal run.

| Temperature | startup_sound_mv, worst phase | startup_gain_db | done_sound_mv | DONE |
|---|---|---|---|---|
| 0 C | 0.9 to 7.1 mV | -20.7 to -8.5 dB | 0.5 to 45.6 mV | 22.5 to 48.1 ms |
| 70 C | 0.3 to 3.0 mV | -34.8 to -25.4 dB | 0.7 to 36.7 mV | 30.8 to 56.0 ms |

Every sample keeps the start-up in sound within its 20 mV, and none comes within 1 dB of the settled gain over 2 to 3 ms. The latest DONE, 56.0 ms, lies within the watchdog's 90 ms.
