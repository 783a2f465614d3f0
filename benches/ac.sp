* Charge amplifier gain and low-frequency corner
.include amp_fixture.spice

.param vdd=1.8
.csparam vdd={vdd}
.options num_threads=1

xamp vdd 0 inp inn outp outn vcm rst segon segcon t0 t1 t2 t3 vbna vbnb vbpa vbpb vcasp vcasn iprn iprp vbst prre rdo_amp

.control
save outp outn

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
let gain_mid_hi_db = 0
let high = 1
let level = 0
let last = 0
let mid = 0
let corner = -1
let share = 0
let k = 0
let gain_hi_db = 0
let gain_lo_db = 0
let f_low_hi_hz = -1
let f_low_lo_hz = -1
let f_low_hz = -1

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
  if code = 8
    let gain_mid_hi_db = g
  end
  if abs(g - 20) < best_err
    let best_err = abs(g - 20)
    let best_code = code
  end
  let code = code + 1
end
echo "gain_mid_hi_db = $&gain_mid_hi_db"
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

* Sweep both modes, gain at 1 kHz and the -3 dB point below it
while high >= 0
  let level = supply*high
  alter vsegon dc = $&level
  alter vsegcon dc = $&level
  ac dec 20 1m 1k
  let gain = db(v(outp) - v(outn))
  let freq = real(frequency)
  let last = length(gain) - 1
  let mid = gain[last]
  let corner = -1
  let k = 1
  while k <= last
    if gain[k] >= mid - 3
      if gain[k-1] < mid - 3
        let share = (mid - 3 - gain[k-1])/(gain[k] - gain[k-1])
        let corner = exp(ln(freq[k-1]) + share*(ln(freq[k]) - ln(freq[k-1])))
      end
      break
    end
    let k = k + 1
  end
  if high = 1
    let gain_hi_db = mid
    let f_low_hi_hz = corner
  else
    let gain_lo_db = mid
    let f_low_lo_hz = corner
  end
  echo "ac: mode $&high swept"
  let high = high - 1
end
echo "gain_hi_db = $&gain_hi_db"
echo "gain_lo_db = $&gain_lo_db"

* Report the worse corner, and none where a mode has no -3 dB point in the sweep
if f_low_hi_hz > 0
  echo "f_low_hi_hz = $&f_low_hi_hz"
else
  echo "ac: no -3 dB point above 1 mHz in high mode"
end
if f_low_lo_hz > 0
  echo "f_low_lo_hz = $&f_low_lo_hz"
else
  echo "ac: no -3 dB point above 1 mHz in low mode"
end
if f_low_hi_hz > 0 & f_low_lo_hz > 0
  let f_low_hz = f_low_hi_hz
  if f_low_lo_hz > f_low_hi_hz
    let f_low_hz = f_low_lo_hz
  end
  echo "f_low_hz = $&f_low_hz"
end
.endc

.end
