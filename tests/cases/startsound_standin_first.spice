* Stand-in for rdo_amp with a held offset, worst at the tone's peak
* Deliberate test circuit for the startsound bench, never part of the product. An
* ideal charge amplifier (Cf 100 fF, 20 dB from the sensor) is cleared by RST like
* the core, so it holds ten times the sensor's differential voltage at the release,
* negated, as an output offset (-400 mV at the tone's peak). The feedback resistors
* keep it for 100 s, and the output stage adds -100 mV. The four runs read 500, 100,
* 300 and 100 mV, and the gain stays at 20 dB from the release on.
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
bop outp 0 v = v(vcm) + 0.5 * (v(olp) - v(oln)) - 50m
bon outn 0 v = v(vcm) - 0.5 * (v(olp) - v(oln)) + 50m
.ends rdo_amp
