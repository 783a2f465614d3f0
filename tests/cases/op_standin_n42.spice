* Stand-in for rdo_amp with known input levels and pseudo-resistance
* Deliberate test circuit for the op bench, never part of the product. An ideal
* charge amplifier holds INP - INN at its input offset Vos, and a source in series
* with each pseudo-resistor sets the input common mode Vc, so INP rests at
* Vc + Vos/2 and INN at Vc - Vos/2 from VCM. The pseudo-resistors are linear.
*   high mode: Vc -5 mV,  Vos 2 mV,  INP -4 mV,  INN -6 mV,  6 Tohm
*   low mode:  Vc -27 mV, Vos 30 mV, INP -12 mV, INN -42 mV, 3 Tohm
* The worst input deviation is 42 mV, on INN in low mode.
.subckt rdo_amp VDD VSS INP INN OUTP OUTN VCM RST SEG_ON SEG_CON TRIM0 TRIM1 TRIM2 TRIM3 VBNA VBNB VBPA VBPB VCASP VCASN IPRN IPRP VBST PRR

* Mode, 1 when high and 0 when low
bmode hi VSS v = v(seg_con, vss) / v(vdd, vss)

* Amplifier with its input offset
bos INP INPO v = 2m * v(hi) + 30m * (1 - v(hi))
elp OUTP VCM INPO INN 0.5e6
eln OUTN VCM INN INPO 0.5e6

* Feedback capacitors
cfp INP OUTN 100f
cfn INN OUTP 100f

* Pseudo-resistors, each in series with the common-mode source
bcp XFP OUTN v = -5m * v(hi) - 27m * (1 - v(hi))
bcn XFN OUTP v = -5m * v(hi) - 27m * (1 - v(hi))
bpp INP XFP i = v(INP, XFP) / (6e12 * v(hi) + 3e12 * (1 - v(hi)))
bpn INN XFN i = v(INN, XFN) / (6e12 * v(hi) + 3e12 * (1 - v(hi)))
.ends rdo_amp
