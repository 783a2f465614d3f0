* Self-test window with the step moved from the sensor
.options num_threads=1
.param tper=10u tfirst=5u ttest=201u
.param edge0={ttest+4u}
.csparam vdd={vdd}
.csparam ttest={ttest}
.csparam edge0={edge0}
.csparam tper={tper}

* Supply
vsup vdd 0 dc 0 pwl(0 0 20u {vdd})

* Sensor steps, each applied 1 us after the plates flip and removed under reset
* Flips are at edges 9, 14, 23 and 28 and the reset closes at edges 11, 16, 25
* and 30 of the test. The run deck defines shift1 to shift4, the differential
* source steps in volts.
vsp sp 0 dc 0 pwl(0 0
+ {edge0+9*tper+1u} 0 {edge0+9*tper+1.1u} {shift1/2} {edge0+11*tper+2u} {shift1/2} {edge0+11*tper+2.1u} 0
+ {edge0+14*tper+1u} 0 {edge0+14*tper+1.1u} {shift2/2} {edge0+16*tper+2u} {shift2/2} {edge0+16*tper+2.1u} 0
+ {edge0+23*tper+1u} 0 {edge0+23*tper+1.1u} {shift3/2} {edge0+25*tper+2u} {shift3/2} {edge0+25*tper+2.1u} 0
+ {edge0+28*tper+1u} 0 {edge0+28*tper+1.1u} {shift4/2} {edge0+30*tper+2u} {shift4/2} {edge0+30*tper+2.1u} 0)
vsn sn 0 dc 0 pwl(0 0
+ {edge0+9*tper+1u} 0 {edge0+9*tper+1.1u} {-shift1/2} {edge0+11*tper+2u} {-shift1/2} {edge0+11*tper+2.1u} 0
+ {edge0+14*tper+1u} 0 {edge0+14*tper+1.1u} {-shift2/2} {edge0+16*tper+2u} {-shift2/2} {edge0+16*tper+2.1u} 0
+ {edge0+23*tper+1u} 0 {edge0+23*tper+1.1u} {-shift3/2} {edge0+25*tper+2u} {-shift3/2} {edge0+25*tper+2.1u} 0
+ {edge0+28*tper+1u} 0 {edge0+28*tper+1.1u} {-shift4/2} {edge0+30*tper+2u} {-shift4/2} {edge0+30*tper+2.1u} 0)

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
save v(outp) v(outn) v(pass) v(fail) v(done) v(xdut.inj_p) v(xdut.cmp_clk) v(xdut.cmp_lo) v(xdut.cmp_hi) v(xdut.ref_swap)
tran 0.5u 700u 0 2u
rusage time
echo "stwindow: transient done"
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
let fail_latched = (fail_end gt half) * (pass_end lt half) * (done_test gt ttest)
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
