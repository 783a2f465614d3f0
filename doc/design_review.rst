Design review
=============

The plan of the readout channel was reviewed before design work, against the
requirements and the plan alone. Each finding below was shown with a failing
case, and the plan was fixed before the first circuit. A second review of the
plan added R1 and R2. No limit was eased for any of them.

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
     - Small bits use the kit's vpp capacitors, and the array spans 0.82 to
       1.20 of the mid code.
     - Bench ``trimop`` (row ``trim_op``) at codes 0, 7, 8 and 15; ``ac``
       prints the code and its residual error.
   * - DR10
     - minor
     - A test that ends or aborts with charge on Cf leaves up to 400 mV that
       decays over seconds.
     - Every test and abort ends with the injector idle under an AMP_RST
       pulse, and DONE follows the release.
     - The sequencer's self-checking testbench (``scripts/logic_bench.sh``)
       checks both endings.
   * - DR11
     - minor
     - With mismatch, a mode change moves the offset by half the segments'
       offset difference (about 16 mV sigma at the output).
     - The stretch rows are judged without mismatch. The spread over 40
       samples is recorded by a make target.
     - ``make modestep-mc`` runs modestep over 40 samples at slow outside
       CI (``records/modestep-mc.toml``).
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
     - Not built yet. A scratch run of rdo_amp at slow showed the case
       (-389 mV average offset from 2 to 4 ms, ``doc/notes/amp-power-up-in-sound.md``).
       The rule for the part: after power-up the pseudo-resistor gates are
       held low and released into the replica's ramp on a signal that the
       self-test's reset pulses do not touch, and start-up is also judged
       with the tone present and the reset released at its peak.
     - Bench ``startsound`` prints the offset at 2 ms (334.5 to 423.5 mV
       today); pending (``startup-sound``).
   * - R2
     - risks rows
     - A pseudo-resistor whose gate and well are fixed against VCM conducts
       exponentially harder when the output moves 0.2 V, so THD at slow and
       the low-frequency corner at fast fail under a full-scale tone while
       the small-signal rows still pass.
     - Two halves in series: the input half has its gate set from VCM, the
       output half has gate and well following the output through its own
       replica, and the pseudo-resistor must hold at least 1 Tohm over
       +/-0.2 V of output.
     - Bench ``prlin`` with the project row ``pr_swing`` (met, 6.5 Tohm
       or more at every corner).
