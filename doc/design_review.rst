Design review
=============

The plan of the readout channel was reviewed before design work, against the
requirements and the plan alone. Each finding below was shown with a failing
case, and the plan was fixed before the first circuit. A second review of the
plan added R1 and R2. The review of the first landed channel added L1 to L6,
and the plan of the new DC feedback path that answers L1 and L2 was reviewed in
turn (P1 onwards). The drawn core, with its feedback array of one MIM unit, was
reviewed on its extracted netlist (D1 onwards), and the review of the drawn
core and the datasheet added L7 to L11, with S1 to S5 from the review of the
changed start-up plan and B1 for two bench faults found on the way. No limit was eased for any of them.

The last column names the bench or run of this project that covers the
finding. A bench named there is listed in ``signoff/readout.toml``, and a row
that is not met yet stands in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 6 10 34 30 20

   * - ID
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - DR1
     - blocks rows
     - The input nodes have no DC level of their own. Default gmin (1 Tohm
       across every junction), reverse-biased switch diffusion and a plain
       subthreshold pseudo-resistor that spreads by 10^4 over the corners
       pull INP and INN down to 0.16 to 0.3 V, out of the lvt pair's range.
     - Replica-biased pseudo-resistors held between 1 and 10 Tohm, lvt pfet
       switches in n-wells tied to VCM with minimum diffusion, gmin of
       1e-15 S, no rshunt.
     - Bench ``op`` (``input_dev_mv``, ``offset_mv``, ``r_pr_tohm``) with the
       project rows ``input_dc`` at every corner and ``mc_input_dc`` over 40
       samples. The gmin comparison is recorded in ``doc/notes/op-gmin.md``
       (1e-15 and 1e-16 agree within 1 mV at tt and fast, not at slow).
       The pseudo-resistors are standard-VT pfets, not lvt, because an lvt
       pfet at fast 70 C passes more than its replica current with no gate
       drive (``doc/notes/amp-pseudo-resistor.md``).
   * - DR2
     - blocks rows
     - An .ac trim search inside the power-up transient deck sees no supply,
       and the untrimmed tone gain is 18.8 dB at slow and 21.25 dB at fast.
     - The channel deck searches the code on its own copy of rdo_amp with a
       DC supply, then applies it to the channel's TRIM pins.
     - Bench ``channel`` prints ``trim_code`` with the tone gains.
   * - DR3
     - blocks rows
     - Scaling VREF moves the step and both thresholds together, so a
       VREF-based catch test can never fail.
     - The step is moved from the sensor side by a differential source step
       timed from the sequencer's cycle counts.
     - Bench ``stwindow`` (``catch_high``, ``catch_low``).
   * - DR4
     - blocks rows
     - A differential-difference preamp with 0.3 to 0.6 V between its pairs
       is fully switched and decides on tail mismatch.
     - Each preamp pair compares one amplifier output with one threshold tap.
     - Bench ``wcomp`` with the project rows ``wcomp_trip_lo``,
       ``wcomp_trip_hi`` at 1.5 V and their 40-sample rows at slow.
   * - DR5
     - blocks rows
     - Without REF_SWAP the negative step meets positive thresholds.
     - REF_SWAP reverses the threshold pairs in rdo_refdiv, and the
       sequencer reads both verdicts inverted while it is asserted.
     - Bench ``stwindow`` moves both polarities 3 dB either way.
   * - DR6
     - risks rows
     - A 1 MHz clock through kit cells makes the whole-channel transients
       too slow for CI.
     - CLK is 100 kHz and runs only during power-up, mode changes and the
       self-test. Static benches have no clock.
     - CPU time of every transient bench at slow, recorded in the README.
   * - DR7
     - risks rows
     - A reset released during sound stores the signal on Cf, which decays
       over seconds.
     - Start-up is judged in silence. Settled means the differential output
       within 5 mV of its final value and the common mode within 10 mV of
       VCM. The tone starts after.
     - Bench ``channel`` (``startup_ms``). Power-up in sound is R1.
   * - DR8
     - risks rows
     - 66 dB of open-loop gain gives THD of -50 to -57 dB at slow 1.5 V.
     - Open-loop gain of at least 80 dB at rest and 70 dB with the outputs
       0.2 V from VCM.
     - Bench ``olg`` with the project rows ``olg_rest`` and ``olg_swing``
       (not met: 75.0 and 69.5 dB at slow after three attempts); bench
       ``thd`` (met, -60.4 dB at slow 70 C).
   * - DR9
     - blocks rows
     - Series MIM pairs for small trim bits leave floating nodes that make
       .op singular, and the range misses the cap-high corner.
     - First, small bits used the kit's vpp capacitors, which the flat
       extraction of the drawn core does not report as devices. Bit 0 is now
       a series pair of MIM units whose node has a reset switch to VCM, which
       gives .op its DC path, and the array spans about 0.63 to 1.33 of the
       mid code (``doc/notes/trim-unit-capacitor.md``).
     - Bench ``trimop`` (row ``trim_op``) at codes 0, 7, 8 and 15; ``ac``
       prints the code and its residual error.
   * - DR10
     - minor
     - A test that ends or aborts with charge on Cf leaves up to 400 mV that
       decays over seconds.
     - Every test and abort ends with the injector idle under an AMP_RST
       pulse, and DONE follows the release. After power-up DONE follows the
       end of the pseudo-resistor boost (L2).
     - The sequencer's self-checking testbench (``scripts/logic_bench.sh``)
       checks both endings.
   * - DR11
     - minor
     - With mismatch, a mode change moves the offset by half the segments'
       offset difference (about 16 mV sigma at the output).
     - The stretch rows are judged without mismatch, and over 40 samples at
       slow by the locked stretch rows of L3.
     - Bench ``modestep`` with ``mc_mode_step`` and ``mc_mode_settle``;
       ``make modestep-mc`` keeps the earlier record
       (``records/modestep-mc.toml``).
   * - DR12
     - minor
     - Standard-VT transmission gates have a dead band near mid-rail at slow
       1.5 V.
     - Every switch that passes a mid-rail level uses lvt devices.
     - Bench ``selftest`` at slow.
   * - R1
     - risks rows
     - Power-up with a 40 mV peak tone at the sensor (rated output) and the
       reset released at its peak stores -800 mV differential on Cf, clips
       the outputs and decays over 0.1 to 1 s.
     - Built as L2: after every power-up reset the pseudo-resistors are held
       low and released along a ramp that the self-test's reset pulses do not
       touch, and DONE waits for its end.
     - Bench ``startsound`` with the project row ``startup_sound``
       (``doc/notes/amp-power-up-in-sound.md``).
   * - R2
     - risks rows
     - A pseudo-resistor whose gate and well are fixed against VCM conducts
       exponentially harder when the output moves 0.2 V, so THD at slow and
       the low-frequency corner at fast fail under a full-scale tone while
       the small-signal rows still pass.
     - Two units in series: the input unit has its gate set against VCM, the
       output unit has gate and well following the output through its own
       network, and the pseudo-resistor must hold at least 1 Tohm over
       +/-0.2 V of output.
     - Bench ``prlin`` with the project row ``pr_swing``.
   * - L1
     - blocks rows
     - At slow 70 C the untrimmed offset over 40 samples reads -571 to
       +538 mV. The replicas' drain junctions leak a fifth of their 0.5 pA
       bias, so the pseudo-resistors reach 100 to 500 Tohm, and the input
       half's diffusions in the VCM well shunt the feedback path with more
       than its own conductance, so the OTA offset is multiplied by 1 + g R.
     - One input unit and one output unit per side, shared diffusions on INP
       and MIDP, and gate networks that run at 41 pA or more, so the path is
       1 to 10 Tohm at every corner and 1 + g R stays near 2 at 70 C.
     - Bench ``mc`` with the locked rows ``mc_hot_*`` at slow 70 C, bench
       ``op`` with the project row ``pr_max`` at 0 and 70 C on every corner,
       and ``pr_swing`` (``doc/notes/amp-pseudo-resistor-hot.md``).
   * - L2
     - risks rows
     - A boost that lowers the pseudo-resistors after reset was still ramping
       when DONE rose, so a self-test started at DONE read 382 to 389 mV
       steps against 399 mV.
     - The boost ends with a cut 680 edges after PR_BOOST falls, and DONE
       rises 30 edges after the cut. A TEST rise before DONE is ignored.
     - Bench ``selftest`` starts its test at DONE; ``startsound`` prints the
       offset one period after DONE (``done_sound_mv``); the sequencer's
       testbench checks the power-up edges (``doc/sequencer.md``).
   * - L3
     - minor
     - Over 40 samples at slow the mode-change step spreads from 1.2 to
       56.5 mV, against 10 mV.
     - One attempt, the boost riding through the change, cut the step of the
       worst sample from 15.2 to 1.3 mV in silence but left 123 mV after a
       full-scale tone, so it was not adopted
       (``doc/notes/mode-step-mismatch.md``).
     - The locked stretch rows ``mc_mode_step`` and ``mc_mode_settle`` on
       bench ``modestep``, 40 samples at slow, in every CI run.
   * - L4
     - minor
     - Three benches name the kit by a fixed path, so a machine with another
       PDK_ROOT fails before any simulation.
     - The decks take the kit from ``$PDK_ROOT``, and the channel script
       writes it into its run decks.
     - CI on a clean clone. The wcomp and stab benches gave the same figures
       with PDK_ROOT pointing at a second path to the kit.
   * - L5
     - risks rows
     - The model bench reads Cf from instance sizes and the stab script
       splits rdo_amp by instance, which a flat extracted netlist lacks.
     - The stab script flattens rdo_amp itself and splits the outputs and CMC
       by the devices on them, by net name. The model's block runs measure Cf
       on a second copy of the block at its operating point.
     - Benches ``stab`` and ``model`` on the extracted core in CI.
   * - L6
     - risks rows
     - Thin schematic margins that extraction can eat: the common-mode phase
       margin, the low-mode supply current and THD at slow 70 C.
     - Re-run on the extracted core. Each holds its row there (the README
       gives the figures of the CI run), the common-mode margin with 3 to
       4 degrees left at fast.
     - Rows ``pm_cm_hi``, ``idd_lo``, ``thd_hi`` and ``thd_lo`` on the
       extracted core.
   * - P1
     - blocks rows
     - With the kit's own ``sky130.lib.spice`` at ss and ss_mm (and
       ``ngbehavior=hsa``), a standard-VT pfet of W=1 and L from 8 to 20 stops
       ngspice with a negative Pclm, so the gate networks' W=1 follower and
       diode units could not be simulated there. The models that the sign-off
       configuration loads did not show it.
     - The follower and diode are multi-finger devices of W=0.5 fingers
       (W=4 nf=8, W=5 nf=10).
     - Every transistor geometry of ``ip/`` elaborated once, outside CI, at tt,
       ss, ff, sf, fs, tt_mm, ss_mm and ff_mm of that library (35 geometries,
       no error).
   * - P2
     - blocks rows
     - With ngspice's default gmin the offset gain of the new path is 16 to 25
       instead of 1 to 5, because gmin across each diffusion is as large as the
       path's conductance.
     - Unchanged: the configuration sets gmin to 1e-15 S (DR1).
     - Bench ``op`` at 1e-15 and 1e-16 at every corner, 27 and 70 C: input
       levels within 0.3 mV and the path within 0.4 %.
   * - P3
     - risks rows
     - Until the boost has ended the channel high-passes the tone, so its gain at
       1 kHz is 2 to 25 dB short at 2 ms, and DONE rises 9 to 24 ms after
       power-up.
     - None in the circuit. The sweep must pass below the audio band before it
       stops, or a tone at power-up leaves an offset. The start-up rows are
       judged in silence, as the specification's rows define them, and you
       must wait for DONE before you rely on the gain.
     - Bench ``channel`` (``startup_ms``, ``done_us``).
   * - P4
     - risks rows
     - A cut on a clock count stores the tone as an offset of 22 to 49 mV,
       because the copies' gate capacitance slows the ramp and the corner is
       still at hundreds of Hz when it is cut.
     - The ramp ends on a detector that compares eight ramp-diode copies with one
       41 pA unit, so the cut comes at the same boost ratio at every corner and
       temperature, whatever the time. CLK may stop while the ramp runs.
     - Bench ``startsound`` (``startup_sound`` row, ``done_sound_mv``
       printed).
   * - P5
     - risks rows
     - The copies' drain junctions and switches leak 18 to 37 pA into each
       41 pA node at fast 70 C, which lowers the path below 1 Tohm.
     - One drain-side switch of L=1 for each group of copies, so the copies'
       junctions leave the node when the ramp has ended.
     - Rows ``pr_max`` and ``pr_swing``.
   * - P6
     - risks rows
     - At 70 C the junction conductance is 1.64 pS for each um of sidewall, so
       the offset gain is about 5, not 2 to 3, leaving about 2.4 mV sigma of OTA
       offset for 30 mV over 40 samples.
     - None needed: the OTA offset sigma is about 1.3 mV at slow.
     - Locked rows ``mc_hot_offset_hi`` and ``mc_hot_offset_lo``.
   * - P7
     - minor
     - At slow 0 C and 1.5 V the output network's first node sits at 0.145 V, so
       at the negative output peak its sink saturates and the gate line follows
       only 253 of 399 mVpp.
     - None. The unit that loses its gate drive there is the one that does not
       limit, so the path stays bounded.
     - Rows ``thd_hi`` and ``thd_lo`` at slow 0 C and ``pr_swing``.
   * - P8
     - minor
     - A tester that holds TEST high from power-up never gets a test.
     - As designed: TEST must be seen low after power-up before a rise starts a
       test, so a pin held high never starts one (``doc/sequencer.md``). The
       whole-channel benches raise TEST when DONE rises.
     - The sequencer's testbench.
   * - P9
     - minor
     - ``.noise`` gives the path about 32 times less current noise than 4kT/R at
       zero bias, so noise_hi leaves out the pseudo-resistors.
     - Their noise is added by hand: 4kT/R at the lowest path resistance of the
       corners (2.5 Tohm at fast) adds about 1 uVrms to the input, which moves
       noise_hi at fast from 8.65 to about 8.7 uVrms.
     - ``doc/notes/noise-pseudo-resistor.md``.
   * - D1
     - blocks rows
     - The reset switch and the input pseudo-resistor unit were drawn as two
       devices with two full diffusions on each input, twice the junction of
       the schematic. At slow 70 C over 40 samples the extracted core's
       untrimmed offset reached -45 and -53 mV against 30 mV, with a sigma of
       18.5 mV where the schematic has 6.6 mV.
     - Both pfets are drawn without rings and overlapped on one input column,
       with their own well taps. A run with only the four input junctions set
       to the schematic's size gave -15.3 to 9.0 and -17.6 to 17.3 mV.
     - Rows ``mc_hot_offset_hi`` and ``mc_hot_offset_lo`` on the extracted
       core.
   * - D2
     - minor
     - The floating node of bit 0 ran the whole capacitor array as a shield
       track and gathered 127 fF, so the bit was worth 3.3 fF against 12 fF
       for bit 1, and the code steps alternated between 0.2 and 0.9 dB.
     - Only the rails are run as shields. Both units of bit 0 sit side by side
       in one row with their reset switch, and the node now has 8 fF.
     - The code table that bench ``ac`` prints (0.52 to 0.69 dB steps at tt
       from code 0).
   * - D3
     - minor
     - The input tracks had unlike neighbours (VDD beside INN only), so
       1 V of supply ripple at 1 kHz reached the differential output at
       -5 dB at slow, -25 dB referred to the input.
     - The input tracks run VSS, INP, VCM, INN, VSS in every row that holds
       them. The same deck then gives -55 dB at the output (-75 dB at the
       input).
     - A scratch ``.ac`` run outside CI; no row judges supply rejection.
   * - D4
     - minor
     - The schematic lost its wire-load estimates, so a ``--schematic`` run of
       the core leaves out about 0.15 pF on each input and 0.45 pF on each
       output.
     - None. The extracted netlist carries the wiring, and every bench of the
       core runs on it. The schematic is kept for LVS and for comparison.
     - Every bench that uses ``rdo_amp``.
   * - D5
     - minor
     - The note of the trim array counted 32 units and four dummies, where the
       array holds 30 units and six dummies.
     - Corrected.
     - ``doc/notes/trim-unit-capacitor.md``.
   * - L10
     - risks rows
     - The OTA core has a recorded second operating point, with the outputs at
       ground, the folding nodes near 0.08 V and the CMFB pairs off, seen in a
       scratch variant and in 3 of 40 mismatch samples of an earlier design.
       No bench started the amplifier from it, and no circuit excludes it.
     - None in the circuit. Started from that state, the drawn core leaves it
       within 0.53 us at every corner, at slow 70 C, at fast 0 C and in each
       of 40 mismatch samples at slow, so no start-up guard was added (note
       "Start-up from the collapsed state").
     - Bench ``collapse`` with the project row ``collapse_cm`` at every
       corner. The 40 samples at slow are a ``signoff sim`` run outside CI,
       where the figure reaches 26.42 mV because three samples already rest
       24.4 to 26.8 mV from VCM.
   * - L7
     - blocks rows
     - With a 40 mV peak 1 kHz tone from power-up, the channel amplified by
       only 4 to 7 dB over 2 to 3 ms at tt, slow and fast. The boost ramp held
       the high-pass corner near 5 kHz at 2 ms, and the ramp ended 10 to
       22 ms after power-up, so the start-up row, judged in silence, hid it.
     - Not met. Six recorded attempts (note "Power-up in sound") show that the
       boosted network sweeps its corner as t^-2.4 and freezes 30 to 90 mV of
       the tone on Cf whenever it brings the gain within 1 dB by 2 ms. The
       ramp capacitor grew to 2.45 pF, which keeps the offset rows met at the
       worst phase, and startup_gain stands in ``signoff/pending``.
     - Row ``startup_gain`` (bench ``startsound``, every corner), pending.
   * - L9
     - risks rows
     - Every whole-channel transient simulated the whole ramp before its
       event, with clock restarts placed after the latest ramp end of any
       sample, and clock bursts longer than the logic needs.
     - The selftest, stwindow, modestep and startsound benches restart their
       clock when RAMP_END rises, read inside the channel, and stop a fixed
       time later, so each run simulates only its own ramp. The power-up
       clock gives 26 pulses and the modestep bursts cover only DONE and each
       mode change.
     - The README's table of CPU times, from one CI run.
   * - S1
     - risks rows
     - The window of 100 to 300 Hz for the corner at 2 ms was placed too low,
       and the plan's estimate assumed a linear feedback path.
     - The plan gives 150 to 400 Hz. The built network's pseudo-resistors
       saturate over the output swing, and every sweep that reached the gain
       left more offset than the linear estimate (note "Power-up in sound").
     - Rows ``startup_gain`` and ``startup_sound``.
   * - S2
     - risks rows
     - One tone phase hid the worst case. At fast 0 C the phase that the bench
       ran left 10.9 mV, and the phases 90 degrees either side 46.2 and
       49.4 mV, over the 20 mV of startup_sound_cold.
     - The bench runs the start at four phases of the tone at the release and
       prints the worst. The 2.45 pF ramp capacitor brought the worst phase at
       fast 0 C to 15.4 mV.
     - Rows ``startup_sound`` and ``startup_sound_cold``.
   * - S3
     - risks rows
     - A corner that follows a power of a diode ramp spreads with the ramp
       capacitor and n Vt. At 10 pA of forced ramp current the corner already
       spreads from 99 to 224 Hz over the five corner and temperature
       crossings.
     - Not fixed. The spread is recorded in the note "Power-up in sound".
     - Row ``startup_gain``, pending.
   * - S4
     - not a fault of the built design
     - A boost after every reset would ruin the self-test's steps.
     - Only the power-up reset starts the boost, as built.
     - Benches ``selftest`` and ``stwindow``.
   * - S5
     - minor
     - Tones below 1 kHz leave larger offsets at power-up, which decay with
       R x Cf.
     - Recorded for 100 Hz and 300 Hz tones by ``make startsound-tones``, in
       the note "Power-up in sound" and the datasheet.
     - ``make startsound-tones``, outside CI.
   * - L8
     - risks rows
     - The worst untrimmed offset over 40 samples at slow 70 C read 29.97 mV
       against 30 mV, and every change of the netlist draws new samples. The
       INP diffusion's gate-edge leakage into its VCM well nearly used up the
       current that the input unit carries in that direction.
     - The input replica has four unit fingers in place of eight, so the input
       unit carries twice its former current with the same leakage (note
       "Offset at 70 C"). pr_swing at fast fell from 2.0 to about 1.2 Tohm as
       the cost.
     - Rows ``mc_hot_offset_hi`` and ``mc_hot_offset_lo``; ``pr_swing``.
   * - L11
     - minor
     - The common-mode phase margin at fast, THD at slow 70 C, idd_lo and
       selftest_cm each lay within 10 % of their limits.
     - The CMFB's sense mirror is narrower, which moves the pole of its
       sense node up and halves the output common-mode error at the strobes,
       and the bias P line runs at 1 uA. THD at slow 70 C is set by the n
       cascodes of the OTA at 0.2 V of swing, and its attempts are recorded
       in the note on THD; it was not widened.
     - Rows ``pm_cm_hi``, ``idd_lo``, ``selftest_cm``, ``thd_hi`` and
       ``thd_lo``; the margin column of the README's table.
   * - B1
     - risks rows
     - The stwindow bench read only its second lookup of the judged bits, so
       a missing ``judged_lo`` line gave a catch of 0 and no error. The new
       startsound bench read a dead output as a gain of 0 dB.
     - Both benches fail on a missing, repeated or garbled figure (notes
       "Window test read a missing judged bit as no catch" and "Start-up in
       sound passed with a dead output").
     - ``tests/stwindow_bench_test.sh`` and
       ``tests/startsound_bench_test.sh``.
