* Stand-in for rdo_amp with known pseudo-resistor curves
* Deliberate test circuit for the prlin bench, never part of the product. Each
* pseudo-resistor carries i = (v + 2.5 v^2 + 25 v^3) / R0, with v its output-side
* voltage less its input-side voltage. Its incremental resistance falls to R0 / 5
* at v = +0.2 V, and its chord from zero to R0 / 2.5 there.
*   OUTN to INP, R0 12 Tohm: least 2.4 Tohm, chord 4.8 Tohm, at swing +0.2 V
*   OUTP to INN, R0 4 Tohm: least 0.8 Tohm, chord 1.6 Tohm, at swing -0.2 V
* So r_min_tohm is 0.8, r_chord_min_tohm 1.6 and r_rest_tohm 12.
.subckt rdo_amp VDD VSS INP INN OUTP OUTN VCM RST SEG_ON SEG_CON TRIM0 TRIM1 TRIM2 TRIM3 VBNA VBNB VBPA VBPB VCASP VCASN IPRN IPRP VBST PRR

* Amplifier with 1 kohm outputs, which the bench's forced copy can drive
eap XP VCM INP INN 0.5e6
ean XN VCM INN INP 0.5e6
rop XP OUTP 1k
ron XN OUTN 1k

* Feedback capacitors
cfp INP OUTN 100f
cfn INN OUTP 100f

* Pseudo-resistors
bpp OUTN INP i = v(OUTN, INP) * (1 + 2.5 * v(OUTN, INP) + 25 * v(OUTN, INP) * v(OUTN, INP)) / 12e12
bpn OUTP INN i = v(OUTP, INN) * (1 + 2.5 * v(OUTP, INN) + 25 * v(OUTP, INN) * v(OUTP, INN)) / 4e12
.ends rdo_amp
