* Whole channel power-up and tone
* The trim code params code0 to code3 come from the trim search run before
* this deck, which must be the first analysis of its process.
.options num_threads=1

* Supply ramp
vsup vdd 0 dc 0 pwl(0 0 20u {vdd})

* Sensor tone from 2 ms, 10 mV peak differential
vsp sp 0 dc 0 sin(0 5m 1k 2m)
vsn sn 0 dc 0 sin(0 -5m 1k 2m)

* Clock during power-up and the mode change only
* The gate opens and closes while the clock is low, so every pulse is whole.
vclkraw clk_raw 0 pulse(0 1 5u 5n 5n 5u 10u)
vclkgate clk_gate 0 pwl(0 0 21u 0 21.01u {vdd} 301u {vdd} 301.01u 0 4.101m 0 4.10101m {vdd} 4.401m {vdd} 4.40101m 0)
bclk clk_src 0 v = v(clk_raw) * v(clk_gate)

* Pins
vrst rstn_src 0 pwl(0 0 50u 0 50.01u {vdd})
vmode mode_src 0 pwl(0 0 20u {vdd} 4.201m {vdd} 4.20101m 0)
vtest test_src 0 dc 0
vtrim0 trim0_src 0 pwl(0 0 20u {code0*vdd})
vtrim1 trim1_src 0 pwl(0 0 20u {code1*vdd})
vtrim2 trim2_src 0 pwl(0 0 20u {code2*vdd})
vtrim3 trim3_src 0 pwl(0 0 20u {code3*vdd})

.include readout_fixture.spice

.control
save v(outp) v(outn) v(sp) v(sn) v(xdut.vcm) v(done) v(mode) v(xdut.seg_on) v(xdut.seg_con)
tran 1u 7m 0 5u
rusage time
echo "channel: transient done"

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
meas tran hi_os integ outsin from=2m to=4m
meas tran hi_oc integ outcos from=2m to=4m
meas tran hi_is integ insin from=2m to=4m
meas tran hi_ic integ incos from=2m to=4m
meas tran lo_os integ outsin from=5m to=7m
meas tran lo_oc integ outcos from=5m to=7m
meas tran lo_is integ insin from=5m to=7m
meas tran lo_ic integ incos from=5m to=7m
let tone_hi_db = 10 * log10((hi_os^2 + hi_oc^2) / (hi_is^2 + hi_ic^2))
let tone_lo_db = 10 * log10((lo_os^2 + lo_oc^2) / (lo_is^2 + lo_ic^2))
echo "tone_hi_db = $&tone_hi_db"
echo "tone_lo_db = $&tone_lo_db"
.endc

.end
