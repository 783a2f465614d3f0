* Stand-in for rdo_amp whose outputs never move
* Deliberate test circuit for the op bench, never part of the product. Its inputs
* reach VCM through 1 Tohm and no path leads to an output, so a current into INP
* gives no output voltage. The bench must not read this as a pseudo-resistance.
.subckt rdo_amp VDD VSS INP INN OUTP OUTN VCM RST SEG_ON SEG_CON TRIM0 TRIM1 TRIM2 TRIM3 VBNA VBNB VBPA VBPB VCASP VCASN IPRN IPRP VBST PRR
eop OUTP VSS VCM VSS 1
eon OUTN VSS VCM VSS 1
rip INP VCM 1e12
rin INN VCM 1e12
.ends rdo_amp
