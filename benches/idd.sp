* Supply current of the whole channel
.param vdd=1.8
.options num_threads=1

* Supply ramp
vsup vdd 0 dc 0 pwl(0 0 20u {vdd})

* Sensor sources at rest
vsp sp 0 dc 0
vsn sn 0 dc 0

* Pin sources
* The clock runs over power-up, from after the ramp end to DONE and during the
* mode change only, so both windows are static and come after DONE. The restart
* at 25.005 ms lies after the ramp end at tt. Each source gives whole pulses and
* adds no breakpoints after its last one.
vclkpowerup clk_src clk_restart pulse(0 {vdd} 5u 5n 5n 5u 10u 40)
vclkrestart clk_restart clk_mode pulse(0 {vdd} 25.005m 5n 5n 5u 10u 39)
vclkmode clk_mode 0 pulse(0 {vdd} 25.595m 5n 5n 5u 10u 16)
vrst rstn_src 0 pwl(0 0 50u 0 50.005u {vdd})
vmode mode_src 0 pwl(0 0 20u {vdd} 25590u {vdd} 25590.005u 0)
vtest test_src 0 dc 0
vtrim0 trim0_src 0 dc 0
vtrim1 trim1_src 0 dc 0
vtrim2 trim2_src 0 dc 0
vtrim3 trim3_src 0 pwl(0 0 20u {vdd})

.include readout_fixture.spice

.control
save i(vsup) i(vref) v(done) v(xdut.ramp_end) v(xdut.seg_on) v(xdut.seg_con) v(xdut.amp_rst) v(xdut.cmp_en) v(vdd)
tran 1u 25950u 0 20u
rusage time
echo "idd: transient done"
let half = v(vdd)[length(v(vdd)) - 1] / 2

* Report the ramp end against the clock restart
let ramp_high = (v(xdut.ramp_end) gt half) * (time gt 400u)
let ramp_end_ms = 1e3 * vecmin(time + 1 - ramp_high)
echo "idd: ramp end at $&ramp_end_ms ms, clock restart at 19.005 ms"

* Average the supply current over a static window in each mode
* A failed measure leaves the sentinel, which reads as 1 A.
let ihi = -1
let ilo = -1
let iv = 0
meas tran ihi avg i(vsup) from=25450u to=25580u
meas tran ilo avg i(vsup) from=25810u to=25940u
meas tran iv avg i(vref) from=25810u to=25940u

* Check the sequencer's state in both windows
meas tran done_hi find v(done) at=25580u
meas tran segon_hi find v(xdut.seg_on) at=25580u
meas tran segcon_hi find v(xdut.seg_con) at=25580u
meas tran done_lo find v(done) at=25940u
meas tran segon_lo find v(xdut.seg_on) at=25940u
meas tran segcon_lo find v(xdut.seg_con) at=25940u
meas tran rst_lo find v(xdut.amp_rst) at=25940u
meas tran en_lo find v(xdut.cmp_en) at=25940u
let ready_hi = (done_hi gt half) * (segon_hi gt half) * (segcon_hi gt half)
let ready_lo = (done_lo gt half) * (segon_lo lt half) * (segcon_lo lt half) * (rst_lo lt half) * (en_lo lt half)
echo "idd: high-mode state $&ready_hi, low-mode state $&ready_lo"

* Report, with 1 A for a window whose mode was not reached
let idd_hi_ua = -1e6 * ihi
let idd_lo_ua = -1e6 * ilo
if ready_hi eq 0
  let idd_hi_ua = 1e6
end
if ready_lo eq 0
  let idd_lo_ua = 1e6
end
let iref_string_ua = -1e6 * iv
echo "idd_hi_ua = $&idd_hi_ua"
echo "idd_lo_ua = $&idd_lo_ua"
echo "vref_ua = $&iref_string_ua"
.endc

.end
