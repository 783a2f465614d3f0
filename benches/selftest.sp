* Self-test of the whole channel
.options num_threads=1
* The run ends 0.65 ms after the ramp end, 0.1 ms after the last figure it reads.
.param tper=10u test_delay=6u trun=0.65m
.csparam vdd={vdd}

* Supply and silent sensor
vsup vdd 0 dc 0 pwl(0 0 20u {vdd})
vsp sp 0 dc 0
vsn sn 0 dc 0

* Clock over power-up, 22 edges after RST_N, and again from the ramp end
* The pulse source adds no breakpoints after its last pulse, so the ramp runs with
* no clock. The restart follows RAMP_END, read inside the channel, so every run
* simulates only its own ramp and no clock cycle before its end.
vclkpowerup clk_src clk_restart pulse(0 {vdd} 25u 5n 5n {tper/2} {tper} 26)
.include restart_clock.spice
arunbuf ramp_seen clk_run run_buffer
.model run_buffer d_buffer

* Pins, high mode
vrst rstn_src 0 pwl(0 0 50u 0 50.01u {vdd})
vmode mode_src 0 pwl(0 0 20u {vdd})
vtrim0 trim0_src 0 dc 0
vtrim1 trim1_src 0 dc 0
vtrim2 trim2_src 0 dc 0
vtrim3 trim3_src 0 pwl(0 0 20u {vdd})

* Tester, raises TEST 6 us after the first DONE and holds it
* DONE rises on a clock edge, so the test starts 4 us before edge 0 however
* late the ramp ends.
adone [done] [done_seen] tester_in
.model tester_in adc_bridge in_low={vdd/2} in_high={vdd/2}
ahigh high tester_high
.model tester_high d_pullup
alatch high done_seen null null test_seen null tester_latch
.model tester_latch d_dff clk_delay={test_delay} ic=0
atest [test_seen] [test_src] tester_out
.model tester_out dac_bridge out_low=0 out_high={vdd} t_rise=10n t_fall=10n

.include readout_fixture.spice

.control
save v(outp) v(outn) v(xdut.vcm) v(pass) v(fail) v(done) v(test) v(xdut.ramp_end) v(xdut.cmp_clk) v(xdut.cmp_lo) v(xdut.cmp_hi) v(xdut.ref_swap) v(seen) v(run_end)

* Stop the run once the timer has run out, or at 90 ms for a ramp that never ends
let half = vdd / 2
stop when v(run_end) > $&half
tran 0.5u 90m 0 100u
rusage time
echo "selftest: transient done"
let vd = v(outp) - v(outn)

* Report the ramp end and the clock restart
let ramp_high = (v(xdut.ramp_end) gt half) * (time gt 1m)
let ramp_end_ms = 1e3 * vecmin(time + 1 - ramp_high)
let run_high = v(seen) gt half
let restart_ms = 1e3 * vecmin(time + 1 - run_high)
let stop_ms = 1e3 * vecmax(time)
echo "selftest: ramp end at $&ramp_end_ms ms, clock restart at $&restart_ms ms, run stopped at $&stop_ms ms"

* Find the test start, the first sample with TEST high
let test_high = v(test) gt half
let ttest = vecmin(time + 1 - test_high)
let test_ms = 1e3 * ttest
echo "selftest: TEST rose at $&test_ms ms"

* Check power-up and the end of the test
meas tran done_up when v(done)=half rise=1
meas tran done_test when v(done)=half rise=2
let done_us = done_test * 1e6
echo "done_us = $&done_us"
let verdict_at = ttest + 494u
meas tran pass_end find v(pass) at=$&verdict_at
meas tran fail_end find v(fail) at=$&verdict_at
let pass = (pass_end gt half) * (fail_end lt half) * (done_up lt ttest) * (done_test gt ttest)
echo "pass = $&pass"

* Sample the output and the judged bits at each strobe
meas tran strobe1 when v(xdut.cmp_clk)=half rise=1
meas tran strobe2 when v(xdut.cmp_clk)=half rise=2
meas tran strobe3 when v(xdut.cmp_clk)=half rise=3
meas tran strobe4 when v(xdut.cmp_clk)=half rise=4
meas tran out1 find vd at=strobe1
meas tran out2 find vd at=strobe2
meas tran out3 find vd at=strobe3
meas tran out4 find vd at=strobe4
let step_hi_pos_mv = abs(out1) * 1e3
let step_hi_neg_mv = abs(out2) * 1e3
let step_lo_pos_mv = abs(out3) * 1e3
let step_lo_neg_mv = abs(out4) * 1e3
echo "step_hi_pos_mv = $&step_hi_pos_mv"
echo "step_hi_neg_mv = $&step_hi_neg_mv"
echo "step_lo_pos_mv = $&step_lo_pos_mv"
echo "step_lo_neg_mv = $&step_lo_neg_mv"
let sign_ok = (out1 gt 0) * (out2 lt 0) * (out3 gt 0) * (out4 lt 0)
echo "step_signs_ok = $&sign_ok"

* Check the output common mode at each strobe
* Each preamp pair compares one output with one tap, so a common-mode error
* of more than a few tens of mV moves both trip points.
let cm_err = (v(outp) + v(outn)) / 2 - v(xdut.vcm)
meas tran cm1 find cm_err at=strobe1
meas tran cm2 find cm_err at=strobe2
meas tran cm3 find cm_err at=strobe3
meas tran cm4 find cm_err at=strobe4
let cm_worst = abs(cm1)
if abs(cm2) gt cm_worst
  let cm_worst = abs(cm2)
end
if abs(cm3) gt cm_worst
  let cm_worst = abs(cm3)
end
if abs(cm4) gt cm_worst
  let cm_worst = abs(cm4)
end
let step_cm_err_mv = cm_worst * 1e3
echo "step_cm_err_mv = $&step_cm_err_mv"

* Read the comparators 3 us after each strobe, as the sequencer judges them
let k = 1
while k le 4
  if k eq 1
    let at = strobe1 + 3u
  end
  if k eq 2
    let at = strobe2 + 3u
  end
  if k eq 3
    let at = strobe3 + 3u
  end
  if k eq 4
    let at = strobe4 + 3u
  end
  meas tran lo_raw find v(xdut.cmp_lo) at=$&at
  meas tran hi_raw find v(xdut.cmp_hi) at=$&at
  meas tran swap_raw find v(xdut.ref_swap) at=$&at
  let judged_lo = (lo_raw gt half) ne (swap_raw gt half)
  let judged_hi = (hi_raw gt half) ne (swap_raw gt half)
  echo "step_$&k judged bits: low edge $&judged_lo, high edge $&judged_hi"
  let k = k + 1
end

* Compare the output before the test and 100 us after DONE
let before_from = ttest - 11u
let before_to = ttest - 1u
meas tran before avg vd from=$&before_from to=$&before_to
let after_at = done_test + 100u
meas tran after find vd at=$&after_at
let out_before_mv = before * 1e3
let out_after_mv = after * 1e3
let out_shift_mv = abs(after - before) * 1e3
echo "out_before_mv = $&out_before_mv"
echo "out_after_mv = $&out_after_mv"
echo "out_shift_mv = $&out_shift_mv"
.endc

.end
