* Stand-in for rdo_amp with exactly the injected step
* Deliberate test circuit for the stwindow bench, never part of the product. An
* ideal charge amplifier (Cf 100 fF, 20 dB from the sensor in both modes) is
* cleared by RST like the core. The 50 fF injection capacitors then give an output
* step equal to VSTP - VSTN, the middle of the window.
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
rfp inp oln 1e12
rfn inn olp 1e12
brp inp oln i = 1e-4 * (1 + tanh(50 * (v(rst) - v(vdd) / 2))) * (v(inp) - v(oln))
brn inn olp i = 1e-4 * (1 + tanh(50 * (v(rst) - v(vdd) / 2))) * (v(inn) - v(olp))
bop outp 0 v = v(vcm) + 0.5 * (v(olp) - v(oln))
bon outn 0 v = v(vcm) - 0.5 * (v(olp) - v(oln))
.ends rdo_amp
