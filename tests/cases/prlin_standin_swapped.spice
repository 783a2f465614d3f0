* Stand-in for rdo_amp with its pseudo-resistors on the wrong outputs
* Deliberate test circuit for the prlin bench, never part of the product. It is
* prlin_standin_p12 with INP fed from OUTP and INN from OUTN, so the current
* that the bench reads on each side falls as its voltage rises. The bench must
* not print a least resistance that meets pr_swing (1 Tohm).
.subckt rdo_amp VDD VSS INP INN OUTP OUTN VCM RST SEG_ON SEG_CON TRIM0 TRIM1 TRIM2 TRIM3 VBNA VBNB VBPA VBPB VCASP VCASN IPRN IPRP VBST PRR

* Amplifier with 1 kohm outputs
eap XP VCM INP INN 0.5e6
ean XN VCM INN INP 0.5e6
rop XP OUTP 1k
ron XN OUTN 1k

* Pseudo-resistors, each to the output on its own side
bpp OUTP INP i = v(OUTP, INP) * (1 + 2.5 * v(OUTP, INP) + 25 * v(OUTP, INP) * v(OUTP, INP)) / 6e12
bpn OUTN INN i = v(OUTN, INN) * (1 + 2.5 * v(OUTN, INN) + 25 * v(OUTN, INN) * v(OUTN, INN)) / 10e12
.ends rdo_amp
