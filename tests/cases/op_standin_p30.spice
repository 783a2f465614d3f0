* Stand-in for rdo_amp with known input levels and pseudo-resistance
* Deliberate test circuit for the op bench, never part of the product. An ideal
* charge amplifier holds INP - INN at its input offset Vos, and a source in series
* with each pseudo-resistor sets the input common mode Vc, so INP rests at
* Vc + Vos/2 and INN at Vc - Vos/2 from VCM. The pseudo-resistors are linear.
*   high mode: Vc 20 mV, Vos 20 mV, INP +30 mV, INN +10 mV, 2 Tohm
*   low mode:  Vc 5 mV,  Vos 2 mV,  INP +6 mV,  INN +4 mV,  4 Tohm
* The worst input deviation is 30 mV, on INP in high mode.
.subckt rdo_amp VDD VSS INP INN OUTP OUTN VCM RST SEG_ON SEG_CON TRIM0 TRIM1 TRIM2 TRIM3 VBNA VBNB VBPA VBPB VCASP VCASN IPRN IPRP VBST PRR

* Mode, 1 when high and 0 when low
bmode hi VSS v = v(seg_con, vss) / v(vdd, vss)

* Amplifier with its input offset
bos INP INPO v = 20m * v(hi) + 2m * (1 - v(hi))
elp OUTP VCM INPO INN 0.5e6
eln OUTN VCM INN INPO 0.5e6

* Feedback capacitors
cfp INP OUTN 100f
cfn INN OUTP 100f

* Pseudo-resistors, each in series with the common-mode source
bcp XFP OUTN v = 20m * v(hi) + 5m * (1 - v(hi))
bcn XFN OUTP v = 20m * v(hi) + 5m * (1 - v(hi))
bpp INP XFP i = v(INP, XFP) / (2e12 * v(hi) + 4e12 * (1 - v(hi)))
bpn INN XFN i = v(INN, XFN) / (2e12 * v(hi) + 4e12 * (1 - v(hi)))
.ends rdo_amp
