* Power-up with the tone already playing
.options num_threads=1

* Supply ramp
vsup vdd 0 dc 0 pwl(0 0 20u {vdd})

* Sensor tone from time zero, 40 mV peak differential
* A phase of 41.4 degrees puts a 1 kHz tone's peak at the release of AMP_RST, 8 edges
* after RST_N (135 us). The bench script sets tone_freq, tone_phase and the run's
* end, tstop. The settled window after DONE is one tone period, or 1 ms at 1 kHz
* and above.
.param tone_window={max(1m, 1/tone_freq)}
.csparam tone_freq={tone_freq}
.csparam tone_window={tone_window}
.csparam tone_phase={tone_phase}
.csparam tstop={tstop}
.csparam vdd={vdd}
vsp sp 0 dc 0 sin(0 20m {tone_freq} 0 0 {tone_phase})
vsn sn 0 dc 0 sin(0 -20m {tone_freq} 0 0 {tone_phase})

* Clock over power-up, 22 edges after RST_N, and again from the ramp end
* A run that reaches the ramp end stops 1.25 ms and one settled window after it,
* which covers DONE and the window from 1 ms after DONE.
.param tper=10u trun={1.25m + tone_window}
vclkpowerup clk_src clk_restart pulse(0 {vdd} 25u 5n 5n {tper/2} {tper} 26)
.include restart_clock.spice
arunbuf ramp_seen clk_run run_buffer
.model run_buffer d_buffer

* Pins, high mode at the mid trim code
vrst rstn_src 0 pwl(0 0 50u 0 50.01u {vdd})
vmode mode_src 0 pwl(0 0 20u {vdd})
vtest test_src 0 dc 0
vtrim0 trim0_src 0 dc 0
vtrim1 trim1_src 0 dc 0
vtrim2 trim2_src 0 dc 0
vtrim3 trim3_src 0 pwl(0 0 20u {vdd})

.include readout_fixture.spice

.control
save v(outp) v(outn) v(done) v(xdut.amp_rst) v(xdut.ramp_end) v(seen) v(run_end)
let half = vdd / 2
stop when v(run_end) > $&half
tran 1u $&tstop 0 5u
rusage time
echo "startsound: transient done"

* Check the sequencer released the amplifier
meas tran release when v(xdut.amp_rst)=half fall=1
let release_us = release * 1e6
echo "release_us = $&release_us"

* Tone phase at the release, 90 degrees is its peak
let phase_deg = 360 * ((release * tone_freq + tone_phase / 360) - floor(release * tone_freq + tone_phase / 360))
echo "phase_at_release_deg = $&phase_deg"

* Differential output over one period from 2 ms
* The tone's amplitude is half its peak-to-peak, so the offset does not enter.
let vd = v(outp) - v(outn)
meas tran offset avg vd from=2m to=3m
meas tran peak max vd from=2m to=3m
meas tran trough min vd from=2m to=3m
let offset_mv = abs(offset) * 1e3
let tone_mv = (peak - trough) / 2 * 1e3
echo "tone_mv = $&tone_mv"
echo "sound_mv = $&offset_mv"

* Stop here in the short runs, which end before DONE
if tstop < 4e-3
  quit
end

* Report the ramp end and the clock restart
let ramp_high = (v(xdut.ramp_end) gt half) * (time gt 1m)
let ramp_end_ms = 1e3 * vecmin(time + 1 - ramp_high)
let run_high = v(seen) gt half
let restart_ms = 1e3 * vecmin(time + 1 - run_high)
let stop_ms = 1e3 * vecmax(time)
echo "startsound: ramp end at $&ramp_end_ms ms, clock restart at $&restart_ms ms, run stopped at $&stop_ms ms"

* Settled tone and offset over the window from 1 ms after DONE
meas tran done_rise when v(done)=half rise=1
let done_us = done_rise * 1e6
echo "done_us = $&done_us"
let sound_from = done_rise + 1m
let sound_to = done_rise + 1m + tone_window
meas tran done_offset avg vd from=$&sound_from to=$&sound_to
meas tran done_peak max vd from=$&sound_from to=$&sound_to
meas tran done_trough min vd from=$&sound_from to=$&sound_to
let done_offset_mv = abs(done_offset) * 1e3
let done_tone_mv = (done_peak - done_trough) / 2 * 1e3
echo "done_sound_mv = $&done_offset_mv"
echo "done_tone_mv = $&done_tone_mv"
.endc

.end
