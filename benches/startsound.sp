* Power-up with the tone already playing
.options num_threads=1

* Supply ramp
vsup vdd 0 dc 0 pwl(0 0 20u {vdd})

* Sensor tone from time zero, 40 mV peak differential
* The phase puts the tone's peak at the release of AMP_RST, 8 edges after RST_N (135 us).
vsp sp 0 dc 0 sin(0 20m 1k 0 0 41.4)
vsn sn 0 dc 0 sin(0 -20m 1k 0 0 41.4)

* Clock over power-up and again from after the ramp end to DONE
* Each source gives whole pulses and adds no breakpoints after its last one, so
* the ramp runs with no clock. The restart lies after the ramp end at slow and
* 70 C, the latest one.
.param trestart=25.005m
.csparam trestart={trestart}
vclkpowerup clk_src clk_restart pulse(0 {vdd} 25u 5n 5n 5u 10u 38)
vclkrestart clk_restart 0 pulse(0 {vdd} {trestart} 5n 5n 5u 10u 30)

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
save v(outp) v(outn) v(done) v(xdut.amp_rst) v(xdut.ramp_end) v(sp) v(sn)
tran 1u 27.4m 0 5u
rusage time
echo "startsound: transient done"

* Report the ramp end against the clock restart
let ramp_high = (v(xdut.ramp_end) gt 0.5) * (time gt 400u)
let ramp_end_ms = 1e3 * vecmin(time + 1 - ramp_high)
let restart_ms = 1e3 * trestart
echo "startsound: ramp end at $&ramp_end_ms ms, clock restart at $&restart_ms ms"

* Check the sequencer released the amplifier
meas tran done_rise when v(done)=0.5 rise=1
meas tran release when v(xdut.amp_rst)=0.5 fall=1
let done_us = done_rise * 1e6
let release_us = release * 1e6
echo "done_us = $&done_us"
echo "release_us = $&release_us"

* Tone phase at the release, 90 degrees is its peak
let phase_deg = 360 * ((release * 1k + 41.4 / 360) - floor(release * 1k + 41.4 / 360))
echo "phase_at_release_deg = $&phase_deg"

* Differential output averaged over one period from 2 ms
let vd = v(outp) - v(outn)
meas tran offset avg vd from=2m to=3m
meas tran peak max vd from=2m to=3m
meas tran trough min vd from=2m to=3m
let offset_mv = abs(offset) * 1e3
let tone_mv = (peak - trough) / 2 * 1e3
echo "tone_peak_mv = $&tone_mv"
echo "startup_sound_mv = $&offset_mv"

* Differential output averaged over one period from 1 ms after DONE
let sound_from = done_rise + 1m
let sound_to = done_rise + 2m
meas tran done_offset avg vd from=$&sound_from to=$&sound_to
let done_offset_mv = abs(done_offset) * 1e3
echo "done_sound_mv = $&done_offset_mv"
.endc

.end
