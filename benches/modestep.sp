* Mode change step of the whole channel
.options num_threads=1
.csparam vdd={vdd}

* Supply and silent sensor
vsup vdd 0 dc 0 pwl(0 0 20u {vdd})
vsp sp 0 dc 0
vsn sn 0 dc 0

* Clock during power-up and both mode changes only
* The gate opens and closes while the clock is low, so every pulse is whole.
vclkraw clk_raw 0 pulse(0 1 5u 5n 5n 5u 10u)
vclkgate clk_gate 0 pwl(0 0 21u 0 21.01u {vdd} 301u {vdd} 301.01u 0
+ 0.991m 0 0.99101m {vdd} 1.201m {vdd} 1.20101m 0
+ 3.991m 0 3.99101m {vdd} 4.201m {vdd} 4.20101m 0)
bclk clk_src 0 v = v(clk_raw) * v(clk_gate)

* Pins, high mode to low mode at 1 ms and back at 4 ms, mid trim code
vrst rstn_src 0 pwl(0 0 50u 0 50.01u {vdd})
vmode mode_src 0 pwl(0 0 20u {vdd} 1.001m {vdd} 1.00101m 0 4.001m 0 4.00101m {vdd})
vtest test_src 0 dc 0
vtrim0 trim0_src 0 dc 0
vtrim1 trim1_src 0 dc 0
vtrim2 trim2_src 0 dc 0
vtrim3 trim3_src 0 pwl(0 0 20u {vdd})

.include readout_fixture.spice

.control
save v(outp) v(outn) v(done) v(xdut.seg_on) v(xdut.seg_con)
tran 1u 7m 0 5u
rusage time
echo "modestep: transient done"
let half = vdd / 2
let vd = v(outp) - v(outn)

* Check power-up and both segment changes
meas tran done_up when v(done)=half rise=1
meas tran seg_off when v(xdut.seg_on)=half fall=1
meas tran seg_on when v(xdut.seg_on)=half rise=2
echo "seg_off_us = $&seg_off"
echo "seg_on_us = $&seg_on"

* Take each step from the level before the change to the level 1 ms after it
meas tran hi_before avg vd from=0.9m to=1.0m
meas tran lo_after avg vd from=1.95m to=2.05m
meas tran lo_end avg vd from=3.9m to=4.0m
meas tran hi_after avg vd from=4.95m to=5.05m
meas tran hi_end avg vd from=6.9m to=7.0m
let step_down_mv = 1e3 * abs(lo_after - hi_before)
let step_up_mv = 1e3 * abs(hi_after - lo_end)
echo "step_down_mv = $&step_down_mv"
echo "step_up_mv = $&step_up_mv"
let step_mv = max(step_down_mv, step_up_mv)
echo "step_mv = $&step_mv"

* Settle to within 1 mV of the level 3 ms after each change
* The band is a tenth of the step limit. A change that is still outside it at
* the end of its window prints 999.
let down_window = (time gt 1.001m) * (time lt 3.9m)
let up_window = (time gt 4.001m) * (time lt 6.9m)
let down_out = (abs(vd - lo_end) gt 1m) * down_window
let up_out = (abs(vd - hi_end) gt 1m) * up_window
let settle_down_ms = 1e3 * (vecmax(time * down_out) - 1.001m)
let settle_up_ms = 1e3 * (vecmax(time * up_out) - 4.001m)
if settle_down_ms lt 0
  let settle_down_ms = 0
end
if settle_up_ms lt 0
  let settle_up_ms = 0
end
if settle_down_ms gt 2.85
  let settle_down_ms = 999
end
if settle_up_ms gt 2.85
  let settle_up_ms = 999
end
echo "settle_down_ms = $&settle_down_ms"
echo "settle_up_ms = $&settle_up_ms"
let settle_ms = max(settle_down_ms, settle_up_ms)
echo "settle_ms = $&settle_ms"
.endc

.end
