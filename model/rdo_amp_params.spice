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

* Feedback capacitors of code 8, alone
* The bench script adds the fixed Cf and the 20 fF bit on node cfa, with the
* sizes it reads from rdo_amp in the netlist under test.
vcf cfa 0 dc 0 ac 1
vci cia 0 dc 0 ac 1
xcinj cia 0 sky130_fd_pr__cap_mim_m3_1 W=4.85 L=4.85

.control
set num_threads=1

* Capacitors at 1 kHz
ac lin 1 1k 1k
let cf = abs(i(vcf)) / (2 * pi * 1e3)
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
noise v(outp, outn) vsp dec 1 1k 1k 1
let vn = onoise_spectrum * $cfv / (1e-12 + $cfv + $cxv)
echo "noise_hi = $&vn"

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
set cxv = "$&cx"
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
noise v(outp, outn) vsp dec 1 1k 1k 1
let vn = onoise_spectrum * $cfv / (1e-12 + $cfv + $cxv)
echo "noise_lo = $&vn"
.endc
