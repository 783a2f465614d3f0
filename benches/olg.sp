* OTA open-loop gain against output level
.param vdd=1.8
.options num_threads=1

vsup vdd 0 dc {vdd}
vsp sp 0 dc 0
vsn sn 0 dc 0

.include amp_dc_fixture.spice

* Output level servo
* The input pins are driven by an ideal bench servo that holds OUTP - OUTN at the
* level of vlevel, so the pseudo-resistors carry only their own small current.
* Its output is held within 20 mV, because an unlimited servo lets .op settle on
* solutions with the inputs tens of volts apart.
vlevel level 0 dc 0 ac 1
bservo servo 0 v = 0.02 * tanh(5e4 * (v(level) - v(outp, outn)))
eip inp vcm servo 0 0.5
ein inn vcm servo 0 -0.5

.control
* The OTA's gain is the ratio of the differential output to the differential
* input at 1 uHz, where every capacitor is open.
set a0 = 0
set aswing = 1000
let mode = 1
while mode ge 0

  * Select the mode
  let level = mode * @vsup[dc]
  alter vsegon dc = level
  alter vsegcon dc = level

  * Step the output level
  let step = -4
  while step le 4
    let target = 0.1 * step
    alter vlevel dc = target
    op
    let vodnow = v(outp) - v(outn)
    let cmnow = (v(outp) + v(outn)) / 2 - v(vcm)
    let vidnow = v(inp) - v(inn)
    set vod = "$&vodnow"
    set cm = "$&cmnow"
    set vid = "$&vidnow"
    ac lin 1 1u 1u
    let gain_db = db(v(outp) - v(outn)) - db(v(inp) - v(inn))
    set gain = "$&gain_db"

    * Report, and keep the gain at rest and the lower one at 0.2 V a side
    let vod_mv = 1e3 * $vod
    let cm_mv = 1e3 * $cm
    let vid_uv = 1e6 * $vid
    if abs($vod - target) gt 1m
      echo "olg: mode $&mode, level $&vod_mv mV, missed the target $&target V"
      set gain = 0
    end
    echo "olg: mode $&mode, vod $&vod_mv mV, output cm $&cm_mv mV, vid $&vid_uv uV, gain $gain dB"
    if mode eq 1
      if step eq 0
        set a0 = $gain
      end
      if abs(step) eq 4
        let lower = min($aswing, $gain)
        set aswing = "$&lower"
      end
    else
      if step eq 0
        echo "a0_lo_db = $gain"
      end
    end
    let step = step + 1
  end
  let mode = mode - 1
end
echo "a0_db = $a0"
echo "a_swing_db = $aswing"
.endc

.end
