* Mode change step of the whole channel
.options num_threads=1
.param tper=10u trun=7.3m
.csparam vdd={vdd}

* Supply and silent sensor
vsup vdd 0 dc 0 pwl(0 0 20u {vdd})
vsp sp 0 dc 0
vsn sn 0 dc 0

* Clock over power-up, 22 edges after RST_N, and in three bursts from the ramp end
* The bursts cover DONE and both mode changes, so the ramp and the measurement
* windows run with no clock. tdown lies 1.195 ms and tup 4.195 ms after the ramp end.
vclkpowerup clk_src clk_restart pulse(0 {vdd} 25u 5n 5n {tper/2} {tper} 26)
.include restart_clock.spice
aend0 ramp_seen end0 delay_end0
.model delay_end0 d_buffer rise_delay=0.2m fall_delay=1n
astart1 ramp_seen start1 delay_start1
.model delay_start1 d_buffer rise_delay=1.19m fall_delay=1n
aend1 ramp_seen end1 delay_end1
.model delay_end1 d_buffer rise_delay=1.31m fall_delay=1n
astart2 ramp_seen start2 delay_start2
.model delay_start2 d_buffer rise_delay=4.19m fall_delay=1n
aend2 ramp_seen end2 delay_end2
.model delay_end2 d_buffer rise_delay=4.31m fall_delay=1n
aend0inv end0 end0_b burst_invert
aend1inv end1 end1_b burst_invert
aend2inv end2 end2_b burst_invert
.model burst_invert d_inverter
awindow0 [ramp_seen end0_b] window0_b burst_nand
awindow1 [start1 end1_b] window1_b burst_nand
awindow2 [start2 end2_b] window2_b burst_nand
aburst [window0_b window1_b window2_b] clk_run burst_nand
.model burst_nand d_nand

* Pins, high mode to low mode 1 us after tdown and back 1 us after tup, mid trim code
* The low-mode window subtracts the supply from the MODE source.
adown ramp_seen mode_down delay_down
.model delay_down d_buffer rise_delay=1.196m fall_delay=1n
aup ramp_seen mode_up delay_up
.model delay_up d_buffer rise_delay=4.196m fall_delay=1n
aupinv mode_up mode_up_b burst_invert
alow [mode_down mode_up_b] mode_low mode_and
.model mode_and d_and
amodeout [mode_low] [mode_drop] mode_out
.model mode_out dac_bridge out_low=0 out_high={-vdd} t_rise=10n t_fall=10n
vrst rstn_src 0 pwl(0 0 50u 0 50.01u {vdd})
vmode mode_src mode_drop pwl(0 0 20u {vdd})
vtest test_src 0 dc 0
vtrim0 trim0_src 0 dc 0
vtrim1 trim1_src 0 dc 0
vtrim2 trim2_src 0 dc 0
vtrim3 trim3_src 0 pwl(0 0 20u {vdd})

.include readout_fixture.spice

.control
save v(outp) v(outn) v(done) v(xdut.ramp_end) v(xdut.seg_on) v(xdut.seg_con) v(seen) v(run_end)

* Stop the run once the timer has run out, or at 90 ms for a ramp that never ends
let half = vdd / 2
stop when v(run_end) > $&half
tran 1u 90m 0 50u
rusage time
echo "modestep: transient done"
let vd = v(outp) - v(outn)

* Report the ramp end and place both changes after it
let ramp_high = (v(xdut.ramp_end) gt half) * (time gt 1m)
let ramp_end_ms = 1e3 * vecmin(time + 1 - ramp_high)
let seen_high = v(seen) gt half
let restart = vecmin(time + 1 - seen_high)
let restart_ms = 1e3 * restart
let stop_ms = 1e3 * vecmax(time)
echo "modestep: ramp end at $&ramp_end_ms ms, clock restart at $&restart_ms ms, run stopped at $&stop_ms ms"
let tdown = restart + 1.195m
let tup = restart + 4.195m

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
