* Gain trim search on the amplifier
.options num_threads=1

* Supply and references
vsup vdd 0 dc {vdd}
iref vdd iref 1u
vref vref_src 0 1.2
rref vref_src vref 100
xdiv vref 0 0 vstp vstn vtlp vtln vthp vthn vcm vdd rdo_refdiv
xbias vdd 0 iref seg prb prr vbnc vbna vbnb vbpa vbpb vcasp vcasn iprn iprp vbst prre ramp_end rdo_bias

* Amplifier out of reset, high mode first
vseg seg 0 dc {vdd}
vprb prb 0 dc 0
vprr prr 0 dc 0
xamp vdd 0 inp inn outp outn vcm 0 seg seg trim0 trim1 trim2 trim3 vbna vbnb vbpa vbpb vcasp vcasn iprn iprp vbst prre rdo_amp
vtrim0 trim0 0 dc 0
vtrim1 trim1 0 dc 0
vtrim2 trim2 0 dc 0
vtrim3 trim3 0 dc 0

* Sensor and loads
vsp sp 0 dc 0 ac 0.5
vsn sn 0 dc 0 ac -0.5
csp sp inp 1p
csn sn inn 1p
cpp inp 0 0.5p
cpn inn 0 0.5p
clp outp 0 2p
cln outn 0 2p

.control
save outp outn
let supply = @vsup[dc]
let best = -1
let besterr = 1e9
let gain_mid_db = 0

* Sweep the 16 codes at 1 kHz
let code = 0
while code < 16
  alter vtrim0 dc = (code % 2) * supply
  alter vtrim1 dc = (floor(code / 2) % 2) * supply
  alter vtrim2 dc = (floor(code / 4) % 2) * supply
  alter vtrim3 dc = (floor(code / 8) % 2) * supply
  ac lin 1 1k 1k
  let gain = mean(vdb(outp, outn))
  echo "trim search: code $&code gain $&gain dB"
  if code eq 8
    let gain_mid_db = gain
  end
  let err = abs(gain - 20)
  if err lt besterr
    let besterr = err
    let best = code
  end
  let code = code + 1
end

* Measure the mid code in low mode
alter vseg dc = 0
alter vtrim0 dc = 0
alter vtrim1 dc = 0
alter vtrim2 dc = 0
alter vtrim3 dc = supply
ac lin 1 1k 1k
let gain_mid_lo_db = mean(vdb(outp, outn))

echo "trim_code = $&best"
echo "trim_err_db = $&besterr"
echo "gain_mid_db = $&gain_mid_db"
echo "gain_mid_lo_db = $&gain_mid_lo_db"
.endc

.end
