* Supply current of the whole channel
.param vdd=1.8
.options num_threads=1

* Supply ramp
vsup vdd 0 dc 0 pwl(0 0 20u {vdd})

* Sensor sources at rest
vsp sp 0 dc 0
vsn sn 0 dc 0

* Pin sources
* The clock runs during power-up and the mode change only, so both windows are static.
vclkraw clk_raw 0 pulse(0 {vdd} 5u 5n 5n 5u 10u)
vclkgate clk_gate 0 pwl(0 0 1u 1 201u 1 201.005u 0 401u 0 401.005u 1 561u 1 561.005u 0)
eclk clk_src 0 vol='v(clk_raw) * v(clk_gate)'
vrst rstn_src 0 pwl(0 0 50u 0 50.005u {vdd})
vmode mode_src 0 pwl(0 0 20u {vdd} 400u {vdd} 400.005u 0)
vtest test_src 0 dc 0
vtrim0 trim0_src 0 dc 0
vtrim1 trim1_src 0 dc 0
vtrim2 trim2_src 0 dc 0
vtrim3 trim3_src 0 pwl(0 0 20u {vdd})

.include readout_fixture.spice

.control
save i(vsup) i(vref) v(done) v(xdut.seg_on) v(xdut.seg_con) v(xdut.amp_rst) v(xdut.cmp_en) v(vdd)
tran 1u 760u 0 2u
rusage time
echo "idd: transient done"

* Average the supply current over a static window in each mode
* A failed measure leaves the sentinel, which reads as 1 A.
let ihi = -1
let ilo = -1
let iv = 0
meas tran ihi avg i(vsup) from=260u to=390u
meas tran ilo avg i(vsup) from=620u to=750u
meas tran iv avg i(vref) from=620u to=750u

* Check the sequencer's state in both windows
let half = v(vdd)[length(v(vdd)) - 1] / 2
meas tran done_hi find v(done) at=390u
meas tran segon_hi find v(xdut.seg_on) at=390u
meas tran segcon_hi find v(xdut.seg_con) at=390u
meas tran done_lo find v(done) at=750u
meas tran segon_lo find v(xdut.seg_on) at=750u
meas tran segcon_lo find v(xdut.seg_con) at=750u
meas tran rst_lo find v(xdut.amp_rst) at=750u
meas tran en_lo find v(xdut.cmp_en) at=750u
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
