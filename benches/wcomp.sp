* Window comparator trip points
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include ../ip/rdo_refdiv.spice
.include ../ip/rdo_wcomp.spice

.param vdd=1.8
.param tper=10u tfirst=30u
.csparam vdd={vdd}
.csparam tper={tper}
.csparam tfirst={tfirst}

* Supply, with one sense source per comparator
Vdd vdd 0 {vdd}
Vilo vdd vddlo 0
Vihi vdd vddhi 0

* Comparator bias
Ibias vdd vbnc 1u
XMB vbnc vbnc 0 0 sky130_fd_pr__nfet_01v8 L=2 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* Reference string, positive thresholds
Vref vrefsrc 0 1.2
Rref vrefsrc vref 100
XDIV vref 0 0 vstp vstn vtlp vtln vthp vthn vcm vdd rdo_refdiv

* Staircase index, one step 5 us before each strobe
Bidx idx 0 V = { max(floor((time-tfirst)/tper+0.5) + min(((time-tfirst)/tper+0.5-floor((time-tfirst)/tper+0.5))/0.01, 1), 0) }

* Differential input in volts, steps of 0.5 mV across both windows
Bsw dsw 0 V = { pwl(v(idx), 0,0.250, 8,0.330, 9,0.3345, 97,0.3785, 102,0.4268, 190,0.4708, 199,0.650) }

* Amplifier outputs with their loads
Bop opsrc 0 V = { v(vcm) + v(dsw)/2 }
Bon onsrc 0 V = { v(vcm) - v(dsw)/2 }
Rop opsrc outp 1k
Ron onsrc outn 1k
Cop outp 0 2p
Con outn 0 2p

* Enable at 20 us, clock from 30 us, both through kit buffers
Ven ensrc 0 pwl(0 0 20u 0 20.002u {vdd})
Ren ensrc enin 1k
XBEN enin 0 0 vdd vdd en sky130_fd_sc_hd__buf_1
Vck cksrc 0 pulse(0 {vdd} {tfirst} 2n 2n {tper/2-2n} {tper})
Rck cksrc ckin 1k
XBCK ckin 0 0 vdd vdd clk sky130_fd_sc_hd__buf_1

* Low edge and high edge, wired as in the channel
XLO vddlo 0 outp outn vtlp vtln clk en outlo vbnc rdo_wcomp
XHI vddhi 0 outn outp vthn vthp clk en outhi vbnc rdo_wcomp

* Sequencer input loads
XLLO outlo 0 0 vdd vdd loadlo sky130_fd_sc_hd__inv_1
XLHI outhi 0 0 vdd vdd loadhi sky130_fd_sc_hd__inv_1

.control
save v(outlo) v(outhi) v(dsw) i(vilo) i(vihi)
tran 0.5u 2.03m
rusage time
echo "wcomp: transient done"

* Measure supply current disabled with the clock stopped, then enabled
meas tran ilo_off avg i(vilo) from=10u to=19u
meas tran ihi_off avg i(vihi) from=10u to=19u
meas tran ilo_on avg i(vilo) from=32u to=34u
meas tran ihi_on avg i(vihi) from=32u to=34u
let cmp_idd_off_na = 1e9*(ilo_off + ihi_off)
let cmp_idd_on_ua = 1e6*(ilo_on + ihi_on)
echo "cmp_idd_off_na = $&cmp_idd_off_na"
echo "cmp_idd_on_ua = $&cmp_idd_on_ua"

* Sample both outputs and the input 2 us after every strobe
linearize v(outlo) v(outhi) v(dsw)
let half = vdd/2
let nstrobe = 200
let first = floor((tfirst + 2u)/0.5u + 0.5)
let stride = floor(tper/0.5u + 0.5)
let lo_start = v(outlo)[first] gt half
let hi_start = v(outhi)[first] gt half
let lo_flips = 0
let hi_flips = 0
let trip_lo_mv = -1
let trip_hi_mv = -1
let k = 1
while k < nstrobe
  let now = first + k*stride
  let before = now - stride
  let lo_now = v(outlo)[now] gt half
  let hi_now = v(outhi)[now] gt half
  let lo_before = v(outlo)[before] gt half
  let hi_before = v(outhi)[before] gt half
  let mid_mv = 500*(v(dsw)[now] + v(dsw)[before])
  if lo_now <> lo_before
    let lo_flips = lo_flips + 1
    let trip_lo_mv = mid_mv
  end
  if hi_now <> hi_before
    let hi_flips = hi_flips + 1
    let trip_hi_mv = mid_mv
  end
  let k = k + 1
end
echo "lo_flips = $&lo_flips"
echo "hi_flips = $&hi_flips"

* Accept a trip only from the right start state with exactly one change
if lo_start <> 0 | lo_flips <> 1
  let trip_lo_mv = -1
end
if hi_start <> 1 | hi_flips <> 1
  let trip_hi_mv = -1
end

* Report, with an error of 999 mV for a trip that was not found
let trip_lo_err_mv = 999
let trip_hi_err_mv = 999
if trip_lo_mv gt 0
  let trip_lo_err_mv = abs(trip_lo_mv - 356.5)
end
if trip_hi_mv gt 0
  let trip_hi_err_mv = abs(trip_hi_mv - 448.8)
end
echo "trip_lo_mv = $&trip_lo_mv"
echo "trip_hi_mv = $&trip_hi_mv"
echo "trip_lo_err_mv = $&trip_lo_err_mv"
echo "trip_hi_err_mv = $&trip_hi_err_mv"
.endc

.end
