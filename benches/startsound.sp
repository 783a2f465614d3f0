* Power-up with the tone already playing
.options num_threads=1

* Supply ramp
vsup vdd 0 dc 0 pwl(0 0 20u {vdd})

* Sensor tone from time zero, 40 mV peak differential
* The phase puts the tone's peak at the release of AMP_RST, 8 edges after RST_N (135 us).
vsp sp 0 dc 0 sin(0 20m 1k 0 0 41.4)
vsn sn 0 dc 0 sin(0 -20m 1k 0 0 41.4)

* Clock during power-up only
vclkraw clk_raw 0 pulse(0 1 5u 5n 5n 5u 10u)
vclkgate clk_gate 0 pwl(0 0 21u 0 21.01u {vdd} 301u {vdd} 301.01u 0)
bclk clk_src 0 v = v(clk_raw) * v(clk_gate)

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
save v(outp) v(outn) v(done) v(xdut.amp_rst) v(sp) v(sn)
tran 1u 3m 0 1u
rusage time
echo "startsound: transient done"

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
.endc

.end
