* Self-test window with the step moved from the sensor
.options num_threads=1
* The run ends 0.65 ms after the ramp end, 0.1 ms after the last figure it reads.
.param tper=10u test_delay=6u trun=0.65m
.param tlead={tper-test_delay}
.csparam vdd={vdd}
.csparam tlead={tlead}
.csparam tper={tper}

* Supply
vsup vdd 0 dc 0 pwl(0 0 20u {vdd})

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
* late the ramp ends. Every delay below counts from the first DONE.
adone [done] [done_seen] tester_in
.model tester_in adc_bridge in_low={vdd/2} in_high={vdd/2}
ahigh high tester_high
.model tester_high d_pullup
atest high done_seen null null test_seen null test_latch
.model test_latch d_dff clk_delay={test_delay} ic=0
atestout [test_seen] [test_src] tester_out
.model tester_out dac_bridge out_low=0 out_high={vdd} t_rise=10n t_fall=10n

* Sensor steps, each applied 1 us after the plates flip and removed under reset
* Flips are at edges 9, 14, 23 and 28 and the reset closes at edges 11, 16, 25
* and 30 of the test. The run deck defines shift1 to shift4, the differential
* source steps in volts.
aon1 high done_seen null null on1 null flip1_latch
.model flip1_latch d_dff clk_delay={test_delay+tlead+9*tper+1u} ic=0
aoff1 high done_seen null null null off1 reset1_latch
.model reset1_latch d_dff clk_delay={test_delay+tlead+11*tper+2u} ic=0
aon2 high done_seen null null on2 null flip2_latch
.model flip2_latch d_dff clk_delay={test_delay+tlead+14*tper+1u} ic=0
aoff2 high done_seen null null null off2 reset2_latch
.model reset2_latch d_dff clk_delay={test_delay+tlead+16*tper+2u} ic=0
aon3 high done_seen null null on3 null flip3_latch
.model flip3_latch d_dff clk_delay={test_delay+tlead+23*tper+1u} ic=0
aoff3 high done_seen null null null off3 reset3_latch
.model reset3_latch d_dff clk_delay={test_delay+tlead+25*tper+2u} ic=0
aon4 high done_seen null null on4 null flip4_latch
.model flip4_latch d_dff clk_delay={test_delay+tlead+28*tper+1u} ic=0
aoff4 high done_seen null null null off4 reset4_latch
.model reset4_latch d_dff clk_delay={test_delay+tlead+30*tper+2u} ic=0
awindow1 [on1 off1] window1 window_and
awindow2 [on2 off2] window2 window_and
awindow3 [on3 off3] window3 window_and
awindow4 [on4 off4] window4 window_and
.model window_and d_and
astep [window1 window2 window3 window4] [step1 step2 step3 step4] step_out
.model step_out dac_bridge out_low=0 out_high=1 t_rise=100n t_fall=100n
bsp sp 0 v = ({shift1}*v(step1) + {shift2}*v(step2) + {shift3}*v(step3) + {shift4}*v(step4)) / 2
bsn sn 0 v = -({shift1}*v(step1) + {shift2}*v(step2) + {shift3}*v(step3) + {shift4}*v(step4)) / 2

.include readout_fixture.spice

.control
save v(outp) v(outn) v(pass) v(fail) v(done) v(test) v(xdut.ramp_end) v(xdut.inj_p) v(xdut.cmp_clk) v(xdut.cmp_lo) v(xdut.cmp_hi) v(xdut.ref_swap) v(seen) v(run_end)

* Stop the run once the timer has run out, or at 90 ms for a ramp that never ends
let half = vdd / 2
stop when v(run_end) > $&half
tran 0.5u 90m 0 100u
rusage time
echo "stwindow: transient done"
let vd = v(outp) - v(outn)

* Report the ramp end and the clock restart
let ramp_high = (v(xdut.ramp_end) gt half) * (time gt 1m)
let ramp_end_ms = 1e3 * vecmin(time + 1 - ramp_high)
let run_high = v(seen) gt half
let restart_ms = 1e3 * vecmin(time + 1 - run_high)
let stop_ms = 1e3 * vecmax(time)
echo "stwindow: ramp end at $&ramp_end_ms ms, clock restart at $&restart_ms ms, run stopped at $&stop_ms ms"

* Find the test start, the first sample with TEST high
let test_high = v(test) gt half
let ttest = vecmin(time + 1 - test_high)
let edge0 = ttest + tlead
let test_ms = 1e3 * ttest
echo "stwindow: TEST rose at $&test_ms ms"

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
let fail_latched = (fail_end gt half) * (pass_end lt half) * (done_up lt ttest) * (done_test gt ttest)
echo "fail_latched = $&fail_latched"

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
let out1_mv = out1 * 1e3
let out2_mv = out2 * 1e3
let out3_mv = out3 * 1e3
let out4_mv = out4 * 1e3
echo "out1_mv = $&out1_mv"
echo "out2_mv = $&out2_mv"
echo "out3_mv = $&out3_mv"
echo "out4_mv = $&out4_mv"

* Check that the first flip came at the documented edge
meas tran flip1 when v(xdut.inj_p)=half rise=1
let flip_error_us = (flip1 - (edge0 + 9 * tper)) * 1e6
echo "flip_error_us = $&flip_error_us"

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
  echo "judged_lo$&k = $&judged_lo"
  echo "judged_hi$&k = $&judged_hi"
  let k = k + 1
end

.endc

.end
