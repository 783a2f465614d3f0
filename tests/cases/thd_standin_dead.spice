* Stand-in for rdo_amp whose outputs never move
* Deliberate test circuit for the thd bench, never part of the product.
.subckt rdo_amp VDD VSS INP INN OUTP OUTN VCM RST SEG_ON SEG_CON TRIM0 TRIM1 TRIM2 TRIM3 VBNA VBNB VBPA VBPB VCASP VCASN IPRN IPRP VBST PRR
eop outp 0 vcm 0 1
eon outn 0 vcm 0 1
rip inp vcm 1e12
rin inn vcm 1e12
.ends rdo_amp
