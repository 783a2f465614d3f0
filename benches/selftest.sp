* Self-test of the whole channel
.options num_threads=1
.param tper=10u tfirst=5u ttest=201u
.csparam vdd={vdd}
.csparam ttest={ttest}

* Supply and silent sensor
vsup vdd 0 dc 0 pwl(0 0 20u {vdd})
vsp sp 0 dc 0
vsn sn 0 dc 0

* Clock during power-up and the test only
* The gate opens and closes while the clock is low, so every pulse is whole.
vclkraw clk_raw 0 pulse(0 1 {tfirst} 5n 5n {tper/2} {tper})
vclkgate clk_gate 0 pwl(0 0 21u 0 21.01u {vdd} 601u {vdd} 601.01u 0)
bclk clk_src 0 v = v(clk_raw) * v(clk_gate)

* Pins, high mode, test started 4 us before edge 0
vrst rstn_src 0 pwl(0 0 50u 0 50.01u {vdd})
vmode mode_src 0 pwl(0 0 20u {vdd})
vtest test_src 0 pwl(0 0 {ttest} 0 {ttest+10n} {vdd})
vtrim0 trim0_src 0 dc 0
vtrim1 trim1_src 0 dc 0
vtrim2 trim2_src 0 dc 0
vtrim3 trim3_src 0 pwl(0 0 20u {vdd})

.include readout_fixture.spice

.control
save v(outp) v(outn) v(xdut.vcm) v(pass) v(fail) v(done) v(xdut.cmp_clk) v(xdut.cmp_lo) v(xdut.cmp_hi) v(xdut.ref_swap)
tran 0.5u 700u 0 2u
rusage time
echo "selftest: transient done"
let half = vdd / 2
let vd = v(outp) - v(outn)

* Check power-up and the end of the test
meas tran done_up when v(done)=half rise=1
meas tran done_test when v(done)=half rise=2
let done_us = done_test * 1e6
echo "done_us = $&done_us"
meas tran pass_end find v(pass) at=695u
meas tran fail_end find v(fail) at=695u
let pass = (pass_end gt half) * (fail_end lt half) * (done_test gt ttest)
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
meas tran before avg vd from=190u to=200u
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
