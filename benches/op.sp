* Charge amplifier operating point
.param vdd=1.8
.options num_threads=1

vsup vdd 0 dc {vdd}
vsp sp 0 dc 0
vsn sn 0 dc 0

* Test currents into the input nodes, for the pseudo-resistor's transimpedance
itp 0 inp dc 0 ac 1
itn 0 inn dc 0 ac -1

.include amp_dc_fixture.spice

.control
set worst = 0
let mode = 1
while mode ge 0

  * Select the mode
  let level = mode * @vsup[dc]
  alter vsegon dc = level
  alter vsegcon dc = level

  * Take the input and output levels at rest
  op
  let inp_mv = 1e3 * (v(inp) - v(vcm))
  let inn_mv = 1e3 * (v(inn) - v(vcm))
  let offset_mv = 1e3 * (v(outp) - v(outn))
  let cm_mv = 1e3 * ((v(outp) + v(outn)) / 2 - v(vcm))
  let vcm_v = v(vcm)
  let dev_mv = max(abs(inp_mv), max(abs(inn_mv), $worst))
  set worst = "$&dev_mv"
  if mode eq 1
    echo "vcm_v = $&vcm_v"
    echo "inp_dev_hi_mv = $&inp_mv"
    echo "inn_dev_hi_mv = $&inn_mv"
    echo "offset_hi_mv = $&offset_mv"
    echo "out_cm_hi_mv = $&cm_mv"
  else
    echo "inp_dev_lo_mv = $&inp_mv"
    echo "inn_dev_lo_mv = $&inn_mv"
    echo "offset_lo_mv = $&offset_mv"
    echo "out_cm_lo_mv = $&cm_mv"
  end

  * Read the pseudo-resistor from the transimpedance at 1 uHz, where every capacitor is open
  * Equal and opposite currents in INP and INN each flow through their own path to an output.
  ac lin 1 1u 1u
  let vd = v(outp) - v(outn)
  let r_tohm = abs(vd) / 2 / 1e12

  * Print it only while the amplifier holds INP and INN together
  * An amplifier that does not respond leaves the test currents on the inputs,
  * and its still outputs would read as no resistance at all. rdo_amp holds the
  * inputs within 4e-4 of the output voltage at slow 0 C and at fast 70 C.
  let vin = abs(v(inp) - v(inn))
  let vout = abs(vd)
  if vin ge 0.01 * vout
    echo "op: the inputs moved $&vin V against $&vout V at the outputs, so no pseudo-resistance is read"
  else
    if mode eq 1
      echo "r_pseudo_tohm = $&r_tohm"
    else
      echo "r_pseudo_lo_tohm = $&r_tohm"
    end
  end

  let mode = mode - 1
end
echo "input_dev_mv = $worst"
.endc

.end
