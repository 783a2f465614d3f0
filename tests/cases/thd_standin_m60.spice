* Stand-in for rdo_amp with a known third harmonic
* Deliberate test circuit for the thd bench, never part of the product. An ideal
* charge amplifier (Cf 100 fF, gain 10 from the sensor) is followed by an output
* stage whose differential output is y + (c3 / 4) y^3, with c3 = 0.1.
.subckt rdo_amp VDD VSS INP INN OUTP OUTN VCM RST SEG_ON SEG_CON TRIM0 TRIM1 TRIM2 TRIM3 VBNA VBNB VBPA VBPB VCASP VCASN IPRN IPRP VBST PRR
elp olp vcm inp inn 0.5e6
eln oln vcm inn inp 0.5e6
cfp inp oln 100f
cfn inn olp 100f
rfp inp oln 1e12
rfn inn olp 1e12
bop outp 0 v = v(vcm) + 0.5 * (v(olp) - v(oln)) + 0.1 * (0.5 * (v(olp) - v(oln)))**3
bon outn 0 v = v(vcm) - 0.5 * (v(olp) - v(oln)) - 0.1 * (0.5 * (v(olp) - v(oln)))**3
.ends rdo_amp
