* Whole channel: power-up, tone in high mode, tone in low mode
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.param vdd=1.8
.param vcopy=vdd
.param code0=0 code1=0 code2=0 code3=1

* Supply ramp
vsup vdd 0 dc 0 pwl(0 0 20u {vdd})

* Sensor tone from 2 ms, 10 mV peak differential
vsp sp 0 dc 0 sin(0 5m 1k 2m)
vsn sn 0 dc 0 sin(0 -5m 1k 2m)

* Pin sources, clock during power-up and the mode change only
vclkraw clk_raw 0 pulse(0 {vdd} 5u 5n 5n 5u 10u)
vclkgate clk_gate 0 pwl(0 0 20u 1 601u 1 601.005u 0 4.101m 0 4.101005m 1 4.501m 1 4.501005m 0)
eclk clk_src 0 vol='v(clk_raw) * v(clk_gate)'
vrst rstn_src 0 pwl(0 0 50u 0 50.005u {vdd})
vmode mode_src 0 pwl(0 0 20u {vdd} 4.2m {vdd} 4.205m 0)
vtest test_src 0 dc 0
vtrim0 trim0_src 0 pwl(0 0 20u {code0*vdd})
vtrim1 trim1_src 0 pwl(0 0 20u {code1*vdd})
vtrim2 trim2_src 0 pwl(0 0 20u {code2*vdd})
vtrim3 trim3_src 0 pwl(0 0 20u {code3*vdd})

.include readout_fixture.spice

* Trim-search copy of the amplifier with a DC supply
vcopy vddc 0 dc {vcopy}
icopy vddc irefc 1u
vrefc vrefc_src 0 1.2
rrefc vrefc_src vrefc 100
xdivc vrefc 0 0 vstpc vstnc vtlpc vtlnc vthpc vthnc vcmc vddc rdo_refdiv
xbiasc vddc 0 irefc vddc vbncc vbnac vbnbc vbpac vbpbc vcaspc vcasnc iprc rdo_bias
xampc vddc 0 inpc innc outpc outnc vcmc 0 vddc vddc tc0 tc1 tc2 tc3 vbnac vbnbc vbpac vbpbc vcaspc vcasnc iprc rdo_amp
vspc spc 0 dc 0 ac 0.5
vsnc snc 0 dc 0 ac -0.5
cspc spc inpc 1p
csnc snc innc 1p
cppc inpc 0 0.5p
cpnc innc 0 0.5p
clpc outpc 0 2p
clnc outnc 0 2p
vtc0 tc0 0 dc 0
vtc1 tc1 0 dc 0
vtc2 tc2 0 dc 0
vtc3 tc3 0 dc 0

.control
save v(outp) v(outn) v(sp) v(sn) v(xdut.vcm) v(outpc) v(outnc)

* Search the trim code on the copy
let supply = @vcopy[dc]
let best = 8
let besterr = 1e9
let code = 0
while code < 16
  let b0 = code % 2
  let b1 = floor(code / 2) % 2
  let b2 = floor(code / 4) % 2
  let b3 = floor(code / 8) % 2
  alter vtc0 dc = b0 * supply
  alter vtc1 dc = b1 * supply
  alter vtc2 dc = b2 * supply
  alter vtc3 dc = b3 * supply
  ac lin 1 1k 1k
  let err = abs(vdb(outpc, outnc)[0] - 20)
  if err < besterr
    let besterr = err
    let best = code
  end
  let code = code + 1
end
echo "trim_code = $&best"

* Apply the code to the channel and power the copy down
let c0 = best % 2
let c1 = floor(best / 2) % 2
let c2 = floor(best / 4) % 2
let c3 = floor(best / 8) % 2
alterparam code0 = $&c0
alterparam code1 = $&c1
alterparam code2 = $&c2
alterparam code3 = $&c3
alterparam vcopy = 0
reset

* Run power-up and both tones
tran 1u 7m 0 5u
let vd = v(outp) - v(outn)
let vs = v(sp) - v(sn)
let cm = (v(outp) + v(outn)) / 2

* Measure start-up in silence
meas tran vfinal avg vd from=1.8m to=1.9m
let dev = abs(vd - vfinal) / 5m
let cmdev = abs(cm - v(xdut.vcm)) / 10m
let worst = (dev + cmdev + abs(dev - cmdev)) / 2
let late = time lt 1.9m
let judged = worst * late
meas tran tsettle when judged=1 cross=last
let startup_ms = tsettle * 1e3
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
