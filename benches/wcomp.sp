* Window comparator trip points
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include /opt/pdk/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include ../ip/rdo_refdiv.spice
.include ../ip/rdo_wcomp.spice

.param vdd=1.8
.param tper=10u tfirst=30u
.csparam vdd={vdd}
.csparam tper={tper}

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

* Differential input in volts, fine steps of 0.5 mV across both windows
Bsw dsw 0 V = { pwl(v(idx), 0,0.250, 8,0.330, 9,0.3345, 97,0.3785, 102,0.4268, 190,0.4708, 199,0.650) }

* Amplifier outputs with their loads
Bop opsrc 0 V = { v(vcm) + v(dsw)/2 }
Bon onsrc 0 V = { v(vcm) - v(dsw)/2 }
Rop opsrc outp 1k
Ron onsrc outn 1k
Cop outp 0 2p
Con outn 0 2p

* Enable at 20 us, clock from 30 us, both through kit inverters
Ven enin 0 pulse({vdd} 0 20u 1n 1n 1 2)
XIEN enin 0 0 vdd vdd en sky130_fd_sc_hd__inv_1
Vck ckin 0 pulse({vdd} 0 {tfirst} 2n 2n {tper/2} {tper})
XICK ckin 0 0 vdd vdd clk sky130_fd_sc_hd__inv_1

* Low edge and high edge
XLO vddlo 0 outp outn vtlp vtln clk en outlo vbnc rdo_wcomp
XHI vddhi 0 outn outp vthn vthp clk en outhi vbnc rdo_wcomp

* Sequencer input loads
XLLO outlo 0 0 vdd vdd loadlo sky130_fd_sc_hd__inv_1
XLHI outhi 0 0 vdd vdd loadhi sky130_fd_sc_hd__inv_1

.control
save v(outlo) v(outhi) v(dsw) i(vilo) i(vihi)
tran 0.5u 2.03m

* Measure supply current disabled and enabled
meas tran ilo_off avg i(vilo) from=10u to=19u
meas tran ihi_off avg i(vihi) from=10u to=19u
meas tran ilo_on avg i(vilo) from=32u to=34u
meas tran ihi_on avg i(vihi) from=32u to=34u
let cmp_lo_idd_off_ua = 1e6*ilo_off
let cmp_hi_idd_off_ua = 1e6*ihi_off
let cmp_lo_idd_on_ua = 1e6*ilo_on
let cmp_hi_idd_on_ua = 1e6*ihi_on
echo "cmp_lo_idd_off_ua = $&cmp_lo_idd_off_ua"
echo "cmp_hi_idd_off_ua = $&cmp_hi_idd_off_ua"
echo "cmp_lo_idd_on_ua = $&cmp_lo_idd_on_ua"
echo "cmp_hi_idd_on_ua = $&cmp_hi_idd_on_ua"

* Find the strobe at which each output first changes
let half = vdd/2
let tlo = -1
let thi = -1
meas tran tlo when v(outlo)=half rise=1 td=31u
meas tran thi when v(outhi)=half fall=1 td=31u

* Place each trip point halfway between the last two input steps
let trip_lo_mv = -1
let trip_hi_mv = -1
if tlo > 0
  meas tran dlo1 find v(dsw) at=tlo
  let tlo0 = tlo - tper
  meas tran dlo0 find v(dsw) at=tlo0
  let trip_lo_mv = 500*(dlo1 + dlo0)
end
if thi > 0
  meas tran dhi1 find v(dsw) at=thi
  let thi0 = thi - tper
  meas tran dhi0 find v(dsw) at=thi0
  let trip_hi_mv = 500*(dhi1 + dhi0)
end

* Require both outputs to hold their final state at the last strobe
meas tran lo_end find v(outlo) at=2.029m
meas tran hi_end find v(outhi) at=2.029m
if lo_end < half
  let trip_lo_mv = -1
end
if hi_end > half
  let trip_hi_mv = -1
end

* Report, with an error of 999 mV for a trip that was not found
let trip_lo_err_mv = 999
let trip_hi_err_mv = 999
if trip_lo_mv > 0
  let trip_lo_err_mv = abs(trip_lo_mv - 356.5)
end
if trip_hi_mv > 0
  let trip_hi_err_mv = abs(trip_hi_mv - 448.8)
end
echo "trip_lo_mv = $&trip_lo_mv"
echo "trip_hi_mv = $&trip_hi_mv"
echo "trip_lo_err_mv = $&trip_lo_err_mv"
echo "trip_hi_err_mv = $&trip_hi_err_mv"
.endc

.end
