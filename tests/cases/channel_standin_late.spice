* Stand-in for rdo_amp that holds the ramp until the tone has arrived
* Deliberate test circuit for the channel bench, never part of the product. An
* ideal charge amplifier with 20 dB in both modes, cleared by RST like the core,
* also feeds 1 nA into VBST, which keeps the ramp detector from firing. Once its
* output has stood more than 20 mV from rest for about 0.1 ms, so only after the
* tone has started, it pulls VBST to VSS instead. DONE then rises on the clock
* burst of the mode change, 120 us after its first edge, and the bench must print
* 999 for both tone gains.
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
bseen 0 seen i = 1u * (1 + tanh((abs(v(olp) - v(oln)) - 20m) / 2m)) / 2
cseen seen 0 1n
rseen seen 0 1e12
bfeed vdd vbst i = 1n * (1 - tanh((v(seen) - 0.1) / 10m)) / 2
bdrain vbst vss i = 1u * (1 + tanh((v(seen) - 0.1) / 10m)) / 2 * v(vbst, vss)
.ends rdo_amp
