* Charge amplifier loop stability
* Each loop is broken by zero-volt sources, so the operating point is kept. The
* main loop is broken at the segments' drains (otap, otan) in differential mode,
* and the common-mode feedback loop at its CMC output (cmcd drives cmcs). Voltage
* and current injection give its loop gain by T = (Tv Ti - 1)/(Tv + Ti + 2). The
* common-mode figure at the segments' drains is printed too, for reference.
.include amp_fixture.spice

.param vdd=1.8
.csparam vdd={vdd}
.options num_threads=1

xamp vdd 0 inp inn outp outn vcm rst segon segcon t0 t1 t2 t3 vbna vbnb vbpa vbpb vcasp vcasn iprn iprp vbst prre otap otan cmcd cmcs rdo_amp_loop

* Loop probes
vprobep outp otap dc 0 ac 0
vproben outn otan dc 0 ac 0
iprobep 0 outp dc 0 ac 0
iproben 0 outn dc 0 ac 0
vprobec cmcs cmcd dc 0 ac 0
iprobec 0 cmcs dc 0 ac 0

.control
save outp outn otap otan cmcd cmcs vprobep#branch vproben#branch vprobec#branch

* Declare every scalar before the first analysis
* A vector made while an analysis plot is current is lost with that plot, and
* the node vdd hides the parameter there, so the supply is copied first.
let supply = vdd
let high = 1
let probe = 0
let common = 0
let outputs = 0
let inner = 0
let level = 0
let count = 0
let last = 0
let k = 0
let share = 0
let low_db = 0
let pm = -1000
let crossings = 0
let f_unity = -1
let pm_dm_hi_deg = -1000
let pm_dm_lo_deg = -1000
let pm_cm_hi_deg = -1000
let pm_cm_lo_deg = -1000
let pm_cm_out_hi_deg = -1000
let pm_cm_out_lo_deg = -1000
let f_dm_hi_hz = -1
let f_dm_lo_hz = -1
let f_cm_hi_hz = -1
let f_cm_lo_hz = -1
alter @vsig[acmag] = 0

* Loop over the modes and the probes: differential and common mode at the drains, then CMC
while high >= 0
  let level = supply*high
  alter vsegon dc = $&level
  alter vsegcon dc = $&level
  let probe = 0
  while probe <= 2
    let common = 1
    let outputs = 0.5
    let inner = 0
    if probe = 0
      let common = 0
    end
    if probe = 2
      let outputs = 0
      let inner = 1
    end
    let count = count + 1

    * Inject voltage, with the n side in phase for common mode
    alter @vprobep[acmag] = $&outputs
    alter @vproben[acmag] = $&outputs
    alter @vproben[acphase] = 180*(1 - common)
    alter @vprobec[acmag] = $&inner
    alter @iprobep[acmag] = 0
    alter @iproben[acmag] = 0
    alter @iprobec[acmag] = 0
    ac dec 40 10 1g
    if probe = 0
      let tv = -(v(otap) - v(otan))/(v(outp) - v(outn))
    end
    if probe = 1
      let tv = -(v(otap) + v(otan))/(v(outp) + v(outn))
    end
    if probe = 2
      let tv = -v(cmcd)/v(cmcs)
    end
    set voltage_plot = $curplot

    * Inject current
    alter @vprobep[acmag] = 0
    alter @vproben[acmag] = 0
    alter @vprobec[acmag] = 0
    alter @iprobep[acmag] = $&outputs
    alter @iproben[acmag] = $&outputs
    alter @iproben[acphase] = 180*(1 - common)
    alter @iprobec[acmag] = $&inner
    ac dec 40 10 1g
    if probe = 0
      let returned = i(vprobep) - i(vproben)
    end
    if probe = 1
      let returned = i(vprobep) + i(vproben)
    end
    if probe = 2
      let returned = i(vprobec)
    end
    let ti = returned/(1 - returned)
    let tv = {$voltage_plot}.tv
    let freq = real(frequency)
    let loop = (tv*ti - 1)/(tv + ti + 2)
    let gain = db(loop)
    let angle = cph(loop)*180/pi

    * Take the first fall through 0 dB, and count every crossing
    let last = length(gain) - 1
    let pm = -1000
    let f_unity = -1
    let crossings = 0
    let k = 1
    while k <= last
      if (gain[k-1] >= 0 & gain[k] < 0) | (gain[k-1] < 0 & gain[k] >= 0)
        let crossings = crossings + 1
        if f_unity < 0 & gain[k] < 0
          let share = gain[k-1]/(gain[k-1] - gain[k])
          let f_unity = exp(ln(freq[k-1]) + share*(ln(freq[k]) - ln(freq[k-1])))
          let pm = 180 + angle[k-1] + share*(angle[k] - angle[k-1])
        end
      end
      let k = k + 1
    end
    let low_db = gain[0]
    echo "stab: mode $&high, probe $&probe, $&low_db dB at 10 Hz, $&crossings crossings, $&pm degrees at $&f_unity Hz"

    * Keep a margin only from a negative loop that starts above 0 dB and crosses once
    * A positive loop reads 180 degrees more than the same loop made negative, so
    * every figure above 180 degrees is dropped.
    if crossings <> 1 | low_db < 0 | pm > 180
      let pm = -1000
    end
    if high = 1 & probe = 0
      let pm_dm_hi_deg = pm
      let f_dm_hi_hz = f_unity
    end
    if high = 0 & probe = 0
      let pm_dm_lo_deg = pm
      let f_dm_lo_hz = f_unity
    end
    if high = 1 & probe = 1
      let pm_cm_out_hi_deg = pm
    end
    if high = 0 & probe = 1
      let pm_cm_out_lo_deg = pm
    end
    if high = 1 & probe = 2
      let pm_cm_hi_deg = pm
      let f_cm_hi_hz = f_unity
    end
    if high = 0 & probe = 2
      let pm_cm_lo_deg = pm
      let f_cm_lo_hz = f_unity
    end
    let probe = probe + 1
  end
  let high = high - 1
end

* Report, with no margin printed for a loop that failed
if count = 6
  if pm_dm_hi_deg > -999
    echo "pm_dm_hi_deg = $&pm_dm_hi_deg"
    echo "f_dm_hi_hz = $&f_dm_hi_hz"
  end
  if pm_dm_lo_deg > -999
    echo "pm_dm_lo_deg = $&pm_dm_lo_deg"
    echo "f_dm_lo_hz = $&f_dm_lo_hz"
  end
  if pm_cm_hi_deg > -999
    echo "pm_cm_hi_deg = $&pm_cm_hi_deg"
    echo "f_cm_hi_hz = $&f_cm_hi_hz"
  end
  if pm_cm_lo_deg > -999
    echo "pm_cm_lo_deg = $&pm_cm_lo_deg"
    echo "f_cm_lo_hz = $&f_cm_lo_hz"
  end
  if pm_cm_out_hi_deg > -999
    echo "pm_cm_out_hi_deg = $&pm_cm_out_hi_deg"
  end
  if pm_cm_out_lo_deg > -999
    echo "pm_cm_out_lo_deg = $&pm_cm_out_lo_deg"
  end
end
.endc

.end
