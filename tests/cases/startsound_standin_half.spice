* Stand-in for rdo_amp at half its gain until 3.5 ms
* Deliberate test circuit for the startsound bench, never part of the product. An
* ideal charge amplifier (Cf 100 fF, 20 dB from the sensor) is cleared by RST like
* the core. Its output stage scales the differential output by 0.5 up to 3.4 ms and
* by 1 from 3.7 ms on, so the tone over 2 to 3 ms is 6.02 dB below the settled one
* in every run, provided DONE rises after 2.7 ms.
* The OTA is a 1 mS transconductor into 1 pF, because an ideal controlled voltage
* source stopped ngspice with a time step too small while RST closed the loop.
.subckt rdo_amp VDD VSS INP INN OUTP OUTN VCM RST SEG_ON SEG_CON TRIM0 TRIM1 TRIM2 TRIM3 VBNA VBNB VBPA VBPB VCASP VCASN IPRN IPRP VBST PRR
gp vcm olp inp inn 1m
gn vcm oln inn inp 1m
cop olp vcm 1p
con oln vcm 1p
rop olp vcm 1e9
ron oln vcm 1e9
cfp inp oln 100f
cfn inn olp 100f
rfp inp oln 1e15
rfn inn olp 1e15
brp inp oln i = 1e-4 * (1 + tanh(50 * (v(rst) - v(vdd) / 2))) * (v(inp) - v(oln))
brn inn olp i = 1e-4 * (1 + tanh(50 * (v(rst) - v(vdd) / 2))) * (v(inn) - v(olp))
bscale scale 0 v = 0.75 + 0.25 * tanh((time - 3.55m) / 20u)
bop outp 0 v = v(vcm) + 0.5 * v(scale) * (v(olp) - v(oln))
bon outn 0 v = v(vcm) - 0.5 * v(scale) * (v(olp) - v(oln))
.ends rdo_amp
