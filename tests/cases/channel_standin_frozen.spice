* Stand-in for rdo_amp whose outputs never move in a transient
* Deliberate test circuit for the channel and stwindow benches, never part of the
* product. At the operating point its output stage follows an ideal charge
* amplifier with 20 dB in both modes, so the .ac trim search reads 20 dB, but from
* the first time step on both outputs stay at VCM. The channel and stwindow decks
* themselves then see no signal, and the bench must print no figure or fail.
.subckt rdo_amp VDD VSS INP INN OUTP OUTN VCM RST SEG_ON SEG_CON TRIM0 TRIM1 TRIM2 TRIM3 VBNA VBNB VBPA VBPB VCASP VCASN IPRN IPRP VBST PRR
gp vcm olp inp inn 1m
gn vcm oln inn inp 1m
cop olp vcm 1p
con oln vcm 1p
rop olp vcm 1e9
ron oln vcm 1e9
cfp inp oln 100f
cfn inn olp 100f
rfp inp oln 1e12
rfn inn olp 1e12
bop outp 0 v = v(vcm) + 0.5 * u(1n - time) * (v(olp) - v(oln))
bon outn 0 v = v(vcm) - 0.5 * u(1n - time) * (v(olp) - v(oln))
.ends rdo_amp
