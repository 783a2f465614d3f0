* Charge amplifier input-referred noise
.include amp_fixture.spice

.param vdd=1.8
.csparam vdd={vdd}
.options num_threads=1

* Keep the default sparse solver, because KLU breaks .noise
.options sparse

xamp vdd 0 inp inn outp outn vcm rst segon segcon t0 t1 t2 t3 vbna vbnb vbpa vbpb vcasp vcasn iprn iprp vbst prre rdo_amp

.control

* Declare every scalar before the first analysis
* A vector made while an analysis plot is current is lost with that plot, and
* the node vdd hides the parameter there, so the supply is copied first.
let supply = vdd
let code = 0
let best_code = -1
let best_err = 1e9
let g = 0
let b0 = 0
let b1 = 0
let b2 = 0
let b3 = 0

* Search the trim code closest to 20 dB at 1 kHz, high mode
while code < 16
  let b0 = supply*(code - 2*floor(code/2))
  let b1 = supply*(floor(code/2) - 2*floor(code/4))
  let b2 = supply*(floor(code/4) - 2*floor(code/8))
  let b3 = supply*floor(code/8)
  alter vt0 dc = $&b0
  alter vt1 dc = $&b1
  alter vt2 dc = $&b2
  alter vt3 dc = $&b3
  ac lin 1 1k 1k
  let g = mean(db(v(outp) - v(outn)))
  echo "ac: code $&code gives $&g dB"
  if abs(g - 20) < best_err
    let best_err = abs(g - 20)
    let best_code = code
  end
  let code = code + 1
end
echo "trim_code = $&best_code"
echo "trim_err_db = $&best_err"

* Apply the code
let code = best_code
let b0 = supply*(code - 2*floor(code/2))
let b1 = supply*(floor(code/2) - 2*floor(code/4))
let b2 = supply*(floor(code/4) - 2*floor(code/8))
let b3 = supply*floor(code/8)
alter vt0 dc = $&b0
alter vt1 dc = $&b1
alter vt2 dc = $&b2
alter vt3 dc = $&b3

* Integrate over 300 Hz to 10 kHz, referred to the sensor's differential source
echo "noise: high mode"
noise v(outp,outn) vsig dec 50 300 10k
let noise_hi_uv = 1e6*inoise_total
echo "noise_hi_uv = $&noise_hi_uv"
echo "noise: low mode"
alter vsegon dc = 0
alter vsegcon dc = 0
noise v(outp,outn) vsig dec 50 300 10k
let noise_lo_uv = 1e6*inoise_total
echo "noise_lo_uv = $&noise_lo_uv"
.endc

.end
