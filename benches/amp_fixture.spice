* Charge amplifier fixture
.include ../ip/rdo_bias.spice
.include ../ip/rdo_refdiv.spice
.include ../ip/rdo_amp.spice

* Supply and references
vsup vdd 0 dc {vdd}
iref vdd iref 1u
vref vref_src 0 1.2
rref vref_src vref 100
xdiv vref 0 0 vstp vstn vtlp vtln vthp vthn vcm vdd rdo_refdiv
xbias vdd 0 iref segon prb prr vbnc vbna vbnb vbpa vbpb vcasp vcasn iprn iprp vbst prre ramp_end rdo_bias

* Sensor model
* One differential source drives both backplates, so .noise can refer to it.
vsig sd 0 dc 0 ac 1
esp sp 0 sd 0 0.5
esn sn 0 sd 0 -0.5
csp sp inp 1p
csn sn inn 1p
cpp inp 0 0.5p
cpn inn 0 0.5p

* Output loads
clp outp 0 2p
cln outn 0 2p

* Static control levels, high mode and mid trim code
vrst rst 0 dc 0
vsegon segon 0 dc {vdd}
vsegcon segcon 0 dc {vdd}
vt0 t0 0 dc 0
vt1 t1 0 dc 0
vt2 t2 0 dc 0
vt3 t3 0 dc {vdd}

* Pseudo-resistors at their normal value
vprb prb 0 dc 0
vprr prr 0 dc 0
