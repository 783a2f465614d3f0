* Stand-in for rdo_amp with known mode and trim gains
* Deliberate test circuit for the channel bench, never part of the product. An
* ideal charge amplifier (Cf 100 fF, 20 dB from the sensor) is cleared by RST
* like the core. Its output stage gives 19.6 dB in high mode at trim code 11, 1 dB
* less for each code above 11 and 1 dB more for each code below, and 2 dB more in
* low mode (SEG_ON low). The trim search picks code 11 with an error of 0.4 dB, and
* the tones read 19.6 dB (high) and 21.6 dB (low). A 100 mV differential offset
* decays from time zero with a 0.1 ms time constant and a 50 mV common-mode offset
* with a 0.4 ms one, so the common mode sets the start-up, which ends at 0.644 ms.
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
bcode code 0 v = 8 * u(v(trim3) - v(vdd) / 2) + 4 * u(v(trim2) - v(vdd) / 2) + 2 * u(v(trim1) - v(vdd) / 2) + u(v(trim0) - v(vdd) / 2)
bgain gain_db 0 v = 19.6 - (v(code) - 11) + 2 * (1 - u(v(seg_on) - v(vdd) / 2))
bop outp 0 v = v(vcm) + 0.5 * exp(0.115129255 * (v(gain_db) - 20)) * (v(olp) - v(oln)) + 50m * exp(-time / 0.1m) + 50m * exp(-time / 0.4m)
bon outn 0 v = v(vcm) - 0.5 * exp(0.115129255 * (v(gain_db) - 20)) * (v(olp) - v(oln)) - 50m * exp(-time / 0.1m) + 50m * exp(-time / 0.4m)
.ends rdo_amp
