* Harmonic distortion at 0.8 Vpp differential output
.param vdd=1.8
.options num_threads=1

vsup vdd 0 dc {vdd}

* Sensor source, half the differential tone on each side
* The series sources carry the .ac stimulus of the trim search.
vamp amp 0 dc 0
bsp spt 0 v = v(amp) * sin(2 * pi * 1k * time) / 2
bsn snt 0 v = -v(amp) * sin(2 * pi * 1k * time) / 2
vsp sp spt dc 0 ac 0.5
vsn sn snt dc 0 ac -0.5

.include amp_dc_fixture.spice

.control
let supplyv = @vsup[dc]
set supply = "$&supplyv"

* Search the trim code in high mode
let best = 8
let besterr = 1e9
let code = 0
while code lt 16
  alter vt0 dc = (code % 2) * $supply
  alter vt1 dc = (floor(code / 2) % 2) * $supply
  alter vt2 dc = (floor(code / 4) % 2) * $supply
  alter vt3 dc = (floor(code / 8) % 2) * $supply
  ac lin 1 1k 1k
  let err = abs(vdb(outp, outn) - 20)
  if err lt besterr
    let besterr = err
    let best = code
  end
  let code = code + 1
end
set code = "$&best"
echo "trim_code = $code"
echo "trim_err_db = $&besterr"
alter vt0 dc = ($code % 2) * $supply
alter vt1 dc = (floor($code / 2) % 2) * $supply
alter vt2 dc = (floor($code / 4) % 2) * $supply
alter vt3 dc = (floor($code / 8) % 2) * $supply

set mode = 1
while $mode ge 0

  * Select the mode and size the tone for 0.4 V peak differential output
  let level = $mode * $supply
  alter vsegon dc = level
  alter vsegcon dc = level
  alter vamp dc = 0
  ac lin 1 1k 1k
  let gain = mag(v(outp) - v(outn))
  let gaindb = db(gain)
  set gain_db = "$&gaindb"
  set source = "$&gain"
  let drive = 0.4 / $source
  alter vamp dc = drive

  * Run three periods and keep the last two, which are whole periods
  tran 0.5u 3m 0 0.5u
  rusage time
  linearize v(outp) v(outn)
  let vd = v(outp) - v(outn)
  let first = floor(1m / 0.5u + 0.5)
  let last = floor(3m / 0.5u + 0.5) - 1
  let window = vd[first, last]
  let tw = time[first, last]

  * Take harmonics 1 to 9 by correlation over the window
  let omega = 2 * pi * 1k
  let power = 0
  let fund = 0
  let k = 1
  while k le 9
    let re = 2 * mean(window * cos(k * omega * tw))
    let im = 2 * mean(window * sin(k * omega * tw))
    let amp2 = re * re + im * im
    if k eq 1
      let fund = sqrt(amp2)
    else
      let power = power + amp2
    end
    let k = k + 1
  end
  let thd_db = 10 * log10(power) - 20 * log10(fund)
  let vpp = 2 * fund

  if $mode eq 1
    echo "gain_hi_db = $gain_db"
    echo "out_vpp_hi = $&vpp"
    echo "thd_hi_db = $&thd_db"
  else
    echo "gain_lo_db = $gain_db"
    echo "out_vpp_lo = $&vpp"
    echo "thd_lo_db = $&thd_db"
  end
  let next = $mode - 1
  set mode = "$&next"
end
.endc

.end
