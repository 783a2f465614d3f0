* Charge amplifier operating point at the trim codes
.include amp_fixture.spice

.param vdd=1.8
.csparam vdd={vdd}
.options num_threads=1

xamp vdd 0 inp inn outp outn vcm rst segon segcon t0 t1 t2 t3 vbna vbnb vbpa vbpb vcasp vcasn iprn iprp vbst prre rdo_amp

.control
save outp outn inp inn vcm

* Declare every scalar before the first analysis
* A vector made while an analysis plot is current is lost with that plot, and
* the node vdd hides the parameter there, so the supply is copied first.
let supply = vdd
let codes = vector(4)
let codes[0] = 0
let codes[1] = 7
let codes[2] = 8
let codes[3] = 15
let gains = vector(4)
let index = 0
let code = 0
let b0 = 0
let b1 = 0
let b2 = 0
let b3 = 0
let good = 0
let drift = 0
let side = 0
let worst_input_mv = 0
let worst_output_mv = 0

* Solve the operating point at each code, then its gain at 1 kHz
while index < 4
  let code = codes[index]
  let b0 = supply*(code - 2*floor(code/2))
  let b1 = supply*(floor(code/2) - 2*floor(code/4))
  let b2 = supply*(floor(code/4) - 2*floor(code/8))
  let b3 = supply*floor(code/8)
  alter vt0 dc = $&b0
  alter vt1 dc = $&b1
  alter vt2 dc = $&b2
  alter vt3 dc = $&b3
  op

  * Count the code only with both outputs off the rails and the inputs near VCM
  let drift = 1000*abs(v(inp) - v(vcm))
  let side = 1000*abs(v(inn) - v(vcm))
  if side > drift
    let drift = side
  end
  if drift > worst_input_mv
    let worst_input_mv = drift
  end
  if v(outp) > 0.2 & v(outn) > 0.2 & v(outp) < supply - 0.2 & v(outn) < supply - 0.2 & drift < 200
    let good = good + 1
  end
  ac lin 1 1k 1k
  let g = mean(db(v(outp) - v(outn)))
  let gains[index] = g
  echo "trimop: code $&code solved, inputs $&drift mV from VCM, $&g dB at 1 kHz"
  let index = index + 1
end

* Report the gains, and the feedback capacitance of the end codes against the mid code
let converged = 0
if good = 4
  let converged = 1
end
echo "converged = $&converged"
echo "trim_input_mv = $&worst_input_mv"
let gain_code0_db = gains[0]
let gain_code7_db = gains[1]
let gain_code8_db = gains[2]
let gain_code15_db = gains[3]
let cf_code0_ratio = 10^((gains[2] - gains[0])/20)
let cf_code15_ratio = 10^((gains[2] - gains[3])/20)
echo "gain_code0_db = $&gain_code0_db"
echo "gain_code7_db = $&gain_code7_db"
echo "gain_code8_db = $&gain_code8_db"
echo "gain_code15_db = $&gain_code15_db"
echo "cf_code0_ratio = $&cf_code0_ratio"
echo "cf_code15_ratio = $&cf_code15_ratio"
.endc

.end
