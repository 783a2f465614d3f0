* Block runs for the readout model

* Amplifier at trim code 8 with its bias and string
vsup vdd 0 dc {vdd}
iref vdd iref 1u
vref vref_src 0 1.2
rref vref_src vref 100
xdiv vref 0 0 vstp vstn vtlp vtln vthp vthn vcm vdd rdo_refdiv
xbias vdd 0 iref seg prb prr vbnc vbna vbnb vbpa vbpb vcasp vcasn iprn iprp vbst prre ramp_end rdo_bias
xamp vdd 0 inp inn outp outn vcm 0 seg seg 0 0 0 vdd vbna vbnb vbpa vbpb vcasp vcasn iprn iprp vbst prre rdo_amp
vseg seg 0 dc {vdd}
vprb prb 0 dc 0
vprr prr 0 dc 0
vsp sp 0 dc 0 ac 0.5
vsn sn 0 dc 0 ac -0.5
csp sp inp 1p
csn sn inn 1p
cpp inp 0 0.5p
cpn inn 0 0.5p
clp outp 0 2p
cln outn 0 2p

* Second amplifier at code 8, for its feedback capacitance
* Its inputs are held at AC ground and OUTN is driven. The control section sets
* each source to the level of the first amplifier's pin, so the pseudo-resistors
* between INP and OUTN carry the same bias. At zero bias their middle node would
* follow OUTN twice as far and add 0.4 fF.
vrefc vrefc_src 0 1.2
rrefc vrefc_src vrefc 100
irefc vdd irefc 1u
xdivc vrefc 0 0 vstpc vstnc vtlpc vtlnc vthpc vthnc vcmc vdd rdo_refdiv
xbiasc vdd 0 irefc vdd 0 0 vbncc vbnac vbnbc vbpac vbpbc vcaspc vcasnc iprnc iprpc vbstc prrec ramp_endc rdo_bias
xampc vdd 0 inpc innc outpc outnc vcmc 0 vdd vdd 0 0 0 vdd vbnac vbnbc vbpac vbpbc vcaspc vcasnc iprnc iprpc vbstc prrec rdo_amp
ecm vcmb 0 vcmc 0 1
vcfp inpc vcmb dc 0 ac 0
vcfn innc vcmb dc 0 ac 0
vcfo outnc vcmb dc 0 ac 1

* Injection capacitor
vci cia 0 dc 0 ac 1
xcinj cia 0 sky130_fd_pr__cap_mim_m3_1 W=4.85 L=4.85

.control
set num_threads=1

* Hold the second amplifier at the first one's levels
op
let offset = v(inp) - v(vcmb)
alter vcfp dc = $&offset
let offset = v(inn) - v(vcmb)
alter vcfn dc = $&offset
let offset = v(outn) - v(vcmb)
alter vcfo dc = $&offset

* Self-test step, VSTP - VSTN at rest
let vstep = v(vstp) - v(vstn)
echo "vstep = $&vstep"

* Capacitors at 1 kHz
* Cf is the imaginary part of the input current, since the pseudo-resistors'
* conductance (near 0.3 pS) is negligible there.
ac lin 1 1k 1k
let cf = imag(i(vcfp) / v(outnc)) / (2 * pi * 1e3)
let cinj = abs(i(vci)) / (2 * pi * 1e3)
echo "cf = $&cf"
echo "cinj = $&cinj"
set cfv = "$&cf"
let vddv = @vsup[dc]
set vddv = "$&vddv"

* High mode
alter vseg dc = $vddv
ac lin 1 1k 1k
let cs = 1e-12
let cf = $cfv
let y = v(outp) - v(outn)
let x = v(inp) - v(inn)
let gain = 20 * log10(abs(y))
let cx = real((cs - cf * y) / x) - cs - cf
echo "gain_hi_db = $&gain"
echo "cx_hi = $&cx"
set cxv = "$&cx"
set gainv = "$&gain"
ac lin 1 10 10
let a0 = abs((v(outp) - v(outn)) / (v(inp) - v(inn)))
echo "a0_hi = $&a0"
ac lin 1 1meg 1meg
let gbw = abs((v(outp) - v(outn)) / (v(inp) - v(inn))) * 1e6
echo "gbw_hi = $&gbw"
ac dec 50 0.01 1k
let g = 20 * log10(abs(v(outp) - v(outn)))
let gref = $gainv - 3.0103
meas ac f_low_hi when g = gref rise = 1
let gpr = 2 * pi * f_low_hi * $cfv
echo "g_pr_hi = $&gpr"

* Noise over 300 Hz to 10 kHz
* The band total is referred to the differential source, as in the noise bench.
* The density, in the plot before the totals, is referred to the OTA input
* through the noise gain and fitted as white plus 1/f, by least squares on the
* relative error.
noise v(outp, outn) vsp dec 50 300 10k
let band_uv = 1e6 * inoise_total
echo "noise_hi_uv = $&band_uv"
setplot previous
let density = onoise_spectrum * $cfv / (1e-12 + $cfv + $cxv)
let inverse = 1 / (density * density)
let tilt = inverse / frequency
let det = mean(inverse * inverse) * mean(tilt * tilt) - mean(inverse * tilt) * mean(inverse * tilt)
let white = (mean(inverse) * mean(tilt * tilt) - mean(tilt) * mean(inverse * tilt)) / det
let pink = (mean(tilt) * mean(inverse * inverse) - mean(inverse) * mean(inverse * tilt)) / det
if pink < 0
  let white = mean(inverse) / mean(inverse * inverse)
  let pink = 0
end
let white_density = sqrt(white)
let flicker = pink / white
let fit_db = vecmax(abs(10 * log10((white + pink / frequency) * inverse)))
echo "noise_hi = $&white_density"
echo "flicker_hi = $&flicker"
echo "fit_hi_db = $&fit_db"

* Low mode
alter vseg dc = 0
ac lin 1 1k 1k
let cs = 1e-12
let cf = $cfv
let y = v(outp) - v(outn)
let x = v(inp) - v(inn)
let gain = 20 * log10(abs(y))
let cx = real((cs - cf * y) / x) - cs - cf
echo "gain_lo_db = $&gain"
echo "cx_lo = $&cx"
set gainv = "$&gain"
ac lin 1 10 10
let a0 = abs((v(outp) - v(outn)) / (v(inp) - v(inn)))
echo "a0_lo = $&a0"
ac lin 1 1meg 1meg
let gbw = abs((v(outp) - v(outn)) / (v(inp) - v(inn))) * 1e6
echo "gbw_lo = $&gbw"
ac dec 50 0.01 1k
let g = 20 * log10(abs(v(outp) - v(outn)))
let gref = $gainv - 3.0103
meas ac f_low_lo when g = gref rise = 1
let gpr = 2 * pi * f_low_lo * $cfv
echo "g_pr_lo = $&gpr"

* Noise over the band, as in high mode
* The model keeps the high mode's Cx in both modes, so this density is referred
* through it too. The model's output noise then equals the block's.
noise v(outp, outn) vsp dec 50 300 10k
let band_uv = 1e6 * inoise_total
echo "noise_lo_uv = $&band_uv"
setplot previous
let density = onoise_spectrum * $cfv / (1e-12 + $cfv + $cxv)
let inverse = 1 / (density * density)
let tilt = inverse / frequency
let det = mean(inverse * inverse) * mean(tilt * tilt) - mean(inverse * tilt) * mean(inverse * tilt)
let white = (mean(inverse) * mean(tilt * tilt) - mean(tilt) * mean(inverse * tilt)) / det
let pink = (mean(tilt) * mean(inverse * inverse) - mean(inverse) * mean(inverse * tilt)) / det
if pink < 0
  let white = mean(inverse) / mean(inverse * inverse)
  let pink = 0
end
let white_density = sqrt(white)
let flicker = pink / white
let fit_db = vecmax(abs(10 * log10((white + pink / frequency) * inverse)))
echo "noise_lo = $&white_density"
echo "flicker_lo = $&flicker"
echo "fit_lo_db = $&fit_db"
.endc
