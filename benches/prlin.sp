* Pseudo-resistor against output swing
.param vdd=1.8
.options num_threads=1
* The path carries tens of fA, so currents are converged well below the default abstol.
.options abstol=1e-18

vsup vdd 0 dc {vdd}
vsp sp 0 dc 0
vsn sn 0 dc 0

* Amplifier at rest, for the input level and the bias lines
.include amp_dc_fixture.spice

* Second amplifier on the same bias, with its pins driven
* Both inputs are held at the rest level of the first amplifier and both outputs
* swing about VCM, so each pseudo-resistor sees the output swing alone.
xforced vdd 0 inpf innf outpf outnf vcm rst segon segcon t0 t1 t2 t3 vbna vbnb vbpa vbpb vcasp vcasn iprn iprp vbst prre rdo_amp
vrest rest 0 dc 0
eip inpf_src vcm rest 0 1
ein innf_src vcm rest 0 1
vmp inpf_src inpf dc 0
vmn innf_src innf dc 0
vswing swing 0 dc 0
eon outnf vcm swing 0 1
eop outpf vcm swing 0 -1

.control
* Take the input level at rest
op
let restnow = (v(inp) + v(inn)) / 2 - v(vcm)
let rest_mv = 1e3 * restnow
echo "prlin: input rest level $&rest_mv mV from VCM"
alter vrest dc = restnow

* Sweep the outputs 0.2 V either way
dc vswing -0.2 0.2 0.005
let vp = v(outnf) - v(inpf)
let vn = v(outpf) - v(innf)
let ip = -i(vmp)
let in = -i(vmn)

* Chord resistance from the rest point, skipping the points within 10 mV of it
* Junction and gmin currents at the middle nodes give a few fA at zero volts, so
* V/I from zero would pass through infinity near rest.
let middle = floor(length(vp) / 2)
let far = abs(v(swing)) ge 0.01
* A current equal to its rest value to the last digit counts as open.
let dip = ip - ip[middle]
let din = in - in[middle]
let chordp = (vp - vp[middle]) / (dip + (1 - far) + (dip eq 0) * 1e-40)
let chordn = (vn - vn[middle]) / (din + (1 - far) + (din eq 0) * 1e-40)
let chord_min = min(vecmin(chordp + (1 - far) * 1e30), vecmin(chordn + (1 - far) * 1e30))

* Incremental resistance
* Where a half blocks, the current is flat and its slope can read slightly
* negative, so negative slopes count as open and are reported by number.
let sip = deriv(ip)
let sin = deriv(in)
let incp = deriv(vp) / (sip + (sip eq 0) * 1e-40)
let incn = deriv(vn) / (sin + (sin eq 0) * 1e-40)
let negative = (mean(incp lt 0) + mean(incn lt 0)) * length(incp)
let inc_min = min(vecmin(incp + (incp lt 0) * 1e30), vecmin(incn + (incn lt 0) * 1e30))
echo "prlin: $&negative points with a negative slope"
let inc_rest = incp[middle]

* Report in Tohm
let npoints = length(vp)
let k = 0
while k lt npoints
  if (k % 8) eq 0
    let swing_mv = 1e3 * v(swing)[k]
    let cp = chordp[k] / 1e12
    let cn = chordn[k] / 1e12
    let ip_fa = ip[k] * 1e15
    let gp = incp[k] / 1e12
    let gn = incn[k] / 1e12
    echo "prlin: swing $&swing_mv mV, INP side current $&ip_fa fA, chord $&cp and $&cn Tohm, incremental $&gp and $&gn Tohm"
  end
  let k = k + 1
end
let r_chord_min_tohm = chord_min / 1e12
let r_inc_min_tohm = inc_min / 1e12
let r_rest_tohm = inc_rest / 1e12
let r_min_tohm = min(r_chord_min_tohm, r_inc_min_tohm)
echo "r_rest_tohm = $&r_rest_tohm"
echo "r_chord_min_tohm = $&r_chord_min_tohm"
echo "r_inc_min_tohm = $&r_inc_min_tohm"
echo "r_min_tohm = $&r_min_tohm"
.endc

.end
