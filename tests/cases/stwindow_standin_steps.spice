* Stand-in for rdo_amp with known gains for each mode and step polarity
* Deliberate test circuit for the stwindow bench, never part of the product. An
* ideal charge amplifier (Cf 100 fF, 20 dB from the sensor) is cleared by RST
* like the core, and its output stage sets the gain. At rest the gain is 20.3 dB
* in high mode and 19.7 dB in low mode (SEG_ON low), which the trim deck reads at
* code 8. A step moves the gain by a further 0.15 dB, up for a positive step in
* high mode and a negative step in low mode, down for the other two. The self-test
* steps are then +0.45, +0.15, -0.45 and -0.15 dB from the injected step (high
* positive, high negative, low positive, low negative), all inside the window, and
* the steps moved 3 dB up and 3 dB down must both be caught.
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
bmode mode 0 v = 2 * u(v(seg_on) - v(vdd) / 2) - 1
bgain gain_db 0 v = 20 + 0.3 * v(mode) + 0.15 * v(mode) * tanh((v(olp) - v(oln)) / 10m)
bop outp 0 v = v(vcm) + 0.5 * exp(0.115129255 * (v(gain_db) - 20)) * (v(olp) - v(oln))
bon outn 0 v = v(vcm) - 0.5 * exp(0.115129255 * (v(gain_db) - 20)) * (v(olp) - v(oln))
.ends rdo_amp
