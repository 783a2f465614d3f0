* Charge amplifier fixture with a DC supply
* The deck defines vdd, the supply source vsup on node vdd and the sensor
* sources on nodes sp and sn.

.include ../ip/rdo_bias.spice
.include ../ip/rdo_refdiv.spice
.include ../ip/rdo_amp.spice

* References
iref vdd iref 1u
vref vref_src 0 1.2
rref vref_src vref 100
xdiv vref 0 0 vstp vstn vtlp vtln vthp vthn vcm vdd rdo_refdiv
xbias vdd 0 iref segon prb prr vbnc vbna vbnb vbpa vbpb vcasp vcasn iprn iprp vbst prre ramp_end rdo_bias

* Sensor model
csp sp inp 1p
csn sn inn 1p
cpp inp 0 0.5p
cpn inn 0 0.5p

* Amplifier with its loads
xamp vdd 0 inp inn outp outn vcm rst segon segcon t0 t1 t2 t3 vbna vbnb vbpa vbpb vcasp vcasn iprn iprp vbst prre rdo_amp
clp outp 0 2p
cln outn 0 2p

* Static controls, high mode at the mid code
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
