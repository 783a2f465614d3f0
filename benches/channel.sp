* Whole channel power-up and tone
* The trim code params code0 to code3 come from the trim search run before
* this deck, which must be the first analysis of its process.
.options num_threads=1

* Supply ramp
vsup vdd 0 dc 0 pwl(0 0 20u {vdd})

* Sensor tone from 33.5 ms, after DONE, 10 mV peak differential
vsp sp 0 dc 0 sin(0 5m 1k 33.5m)
vsn sn 0 dc 0 sin(0 -5m 1k 33.5m)

* Clock over power-up, from after the ramp end to DONE, and around the mode change
* Each source gives whole pulses and adds no breakpoints after its last one, so
* the ramp and the tone windows run with no clock. The restart at 33.005 ms lies
* after the ramp end at slow and 0 C, the latest one.
vclkpowerup clk_src clk_restart pulse(0 {vdd} 25u 5n 5n 5u 10u 38)
vclkrestart clk_restart clk_mode pulse(0 {vdd} 33.005m 5n 5n 5u 10u 50)
vclkmode clk_mode 0 pulse(0 {vdd} 36.105m 5n 5n 5u 10u 30)

* Pins
vrst rstn_src 0 pwl(0 0 50u 0 50.01u {vdd})
vmode mode_src 0 pwl(0 0 20u {vdd} 36.201m {vdd} 36.20101m 0)
vtest test_src 0 dc 0
vtrim0 trim0_src 0 pwl(0 0 20u {code0*vdd})
vtrim1 trim1_src 0 pwl(0 0 20u {code1*vdd})
vtrim2 trim2_src 0 pwl(0 0 20u {code2*vdd})
vtrim3 trim3_src 0 pwl(0 0 20u {code3*vdd})

.include readout_fixture.spice

.control
save v(outp) v(outn) v(sp) v(sn) v(xdut.vcm) v(done) v(mode) v(xdut.ramp_end) v(xdut.seg_on) v(xdut.seg_con)
tran 1u 39m 0 5u
rusage time
echo "channel: transient done"

* Report the ramp end against the clock restart
let ramp_high = (v(xdut.ramp_end) gt 0.5) * (time gt 400u)
let ramp_end_ms = 1e3 * vecmin(time + 1 - ramp_high)
echo "channel: ramp end at $&ramp_end_ms ms, clock restart at 33.005 ms"

* Check the sequencer reached DONE
meas tran done_rise when v(done)=0.5 rise=1
meas tran seg_off when v(xdut.seg_on)=0.5 fall=1
let done_us = done_rise * 1e6
echo "done_us = $&done_us"

let vd = v(outp) - v(outn)
let vs = v(sp) - v(sn)
let cm = (v(outp) + v(outn)) / 2

* Measure start-up in silence
* A channel still outside either band at the end of the silent window has not
* started up, and prints 999.
meas tran vfinal avg vd from=1.8m to=1.9m
meas tran cm_end avg cm from=1.8m to=1.9m
meas tran vcm_end avg v(xdut.vcm) from=1.8m to=1.9m
let dev = abs(vd - vfinal) / 5m
let cmdev = abs(cm - v(xdut.vcm)) / 10m
let silent = time lt 1.9m
let diff_out = (dev gt 1) * silent
let either_out = ((dev gt 1) + (cmdev gt 1) gt 0) * silent
let diff_settle_ms = 1e3 * vecmax(time * diff_out)
let startup_ms = 1e3 * vecmax(time * either_out)
if startup_ms gt 1.89
  let startup_ms = 999
end
let cm_error_mv = 1e3 * (cm_end - vcm_end)
echo "diff_settle_ms = $&diff_settle_ms"
echo "cm_error_mv = $&cm_error_mv"
echo "startup_ms = $&startup_ms"

* Correlate both tones over whole periods
let omega = 2 * pi * 1e3
let outsin = vd * sin(omega * time)
let outcos = vd * cos(omega * time)
let insin = vs * sin(omega * time)
let incos = vs * cos(omega * time)
meas tran hi_os integ outsin from=34m to=36m
meas tran hi_oc integ outcos from=34m to=36m
meas tran hi_is integ insin from=34m to=36m
meas tran hi_ic integ incos from=34m to=36m
meas tran lo_os integ outsin from=37m to=39m
meas tran lo_oc integ outcos from=37m to=39m
meas tran lo_is integ insin from=37m to=39m
meas tran lo_ic integ incos from=37m to=39m
let tone_hi_db = 10 * log10((hi_os^2 + hi_oc^2) / (hi_is^2 + hi_ic^2))
let tone_lo_db = 10 * log10((lo_os^2 + lo_oc^2) / (lo_is^2 + lo_ic^2))

* Fail both gains when DONE came after the tone started
if done_rise gt 33.5m
  echo "channel: DONE came after the tone started"
  let tone_hi_db = 999
  let tone_lo_db = 999
end
echo "tone_hi_db = $&tone_hi_db"
echo "tone_lo_db = $&tone_lo_db"
.endc

.end
