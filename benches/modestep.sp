* Mode change step of the whole channel
.options num_threads=1
.param trestart=33.005m tdown=34.2m tup=37.2m
.csparam vdd={vdd}
.csparam trestart={trestart}
.csparam tdown={tdown}
.csparam tup={tup}

* Supply and silent sensor
vsup vdd 0 dc 0 pwl(0 0 20u {vdd})
vsp sp 0 dc 0
vsn sn 0 dc 0

* Clock over power-up, from after the ramp end to DONE, and around both mode changes
* Each source gives whole pulses and adds no breakpoints after its last one, so
* the ramp and the measurement windows run with no clock. The restart lies after
* the ramp end at slow and 0 C with mismatch, the latest one.
vclkpowerup clk_src clk_restart pulse(0 {vdd} 25u 5n 5n 5u 10u 38)
vclkrestart clk_restart clk_down pulse(0 {vdd} {trestart} 5n 5n 5u 10u 50)
vclkdown clk_down clk_up pulse(0 {vdd} {tdown-5u} 5n 5n 5u 10u 21)
vclkup clk_up 0 pulse(0 {vdd} {tup-5u} 5n 5n 5u 10u 21)

* Pins, high mode to low mode 1 us after tdown and back 1 us after tup, mid trim code
vrst rstn_src 0 pwl(0 0 50u 0 50.01u {vdd})
vmode mode_src 0 pwl(0 0 20u {vdd} {tdown+1u} {vdd} {tdown+1.01u} 0 {tup+1u} 0 {tup+1.01u} {vdd})
vtest test_src 0 dc 0
vtrim0 trim0_src 0 dc 0
vtrim1 trim1_src 0 dc 0
vtrim2 trim2_src 0 dc 0
vtrim3 trim3_src 0 pwl(0 0 20u {vdd})

.include readout_fixture.spice

.control
save v(outp) v(outn) v(done) v(xdut.ramp_end) v(xdut.seg_on) v(xdut.seg_con)
tran 1u 40.2m 0 20u
rusage time
echo "modestep: transient done"
let half = vdd / 2
let vd = v(outp) - v(outn)

* Report the ramp end against the clock restart
let ramp_high = (v(xdut.ramp_end) gt half) * (time gt 400u)
let ramp_end_ms = 1e3 * vecmin(time + 1 - ramp_high)
let restart_ms = 1e3 * trestart
echo "modestep: ramp end at $&ramp_end_ms ms, clock restart at $&restart_ms ms"

* Check power-up and both segment changes
meas tran done_up when v(done)=half rise=1
meas tran seg_off when v(xdut.seg_on)=half fall=1
meas tran seg_on when v(xdut.seg_on)=half rise=2
echo "seg_off_us = $&seg_off"
echo "seg_on_us = $&seg_on"

* Take each step from the level before the change to the level 1 ms after it
let hi_from = tdown - 100u
let lo_from = tdown + 950u
let lo_to = tdown + 1050u
let end_from = tup - 100u
let hi_after_from = tup + 950u
let hi_after_to = tup + 1050u
let hi_end_from = tup + 2900u
let hi_end_to = tup + 3000u
let down_at = tdown + 1u
let up_at = tup + 1u
meas tran hi_before avg vd from=$&hi_from to=$&tdown
meas tran lo_after avg vd from=$&lo_from to=$&lo_to
meas tran lo_end avg vd from=$&end_from to=$&tup
meas tran hi_after avg vd from=$&hi_after_from to=$&hi_after_to
meas tran hi_end avg vd from=$&hi_end_from to=$&hi_end_to
let step_down_mv = 1e3 * abs(lo_after - hi_before)
let step_up_mv = 1e3 * abs(hi_after - lo_end)

* Settle to within 1 mV of the level 3 ms after each change
* The band is a tenth of the step limit. A change that is still outside it at
* the end of its window prints 999.
let down_window = (time gt down_at) * (time lt end_from)
let up_window = (time gt up_at) * (time lt hi_end_from)
let down_out = (abs(vd - lo_end) gt 1m) * down_window
let up_out = (abs(vd - hi_end) gt 1m) * up_window
let settle_down_ms = 1e3 * (vecmax(time * down_out) - down_at)
let settle_up_ms = 1e3 * (vecmax(time * up_out) - up_at)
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

* Fail every figure when DONE came after the first window
* Both changes must start from a channel that has finished its power-up.
if done_up gt hi_from
  echo "modestep: DONE came after the window before the first change"
  let step_down_mv = 999
  let step_up_mv = 999
  let settle_down_ms = 999
  let settle_up_ms = 999
end

echo "step_down_mv = $&step_down_mv"
echo "step_up_mv = $&step_up_mv"
let step_mv = max(step_down_mv, step_up_mv)
echo "step_mv = $&step_mv"
echo "settle_down_ms = $&settle_down_ms"
echo "settle_up_ms = $&settle_up_ms"
let settle_ms = max(settle_down_ms, settle_up_ms)
echo "settle_ms = $&settle_ms"
.endc

.end
