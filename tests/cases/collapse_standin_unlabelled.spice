* Stand-in for rdo_amp without the folding nets
* Deliberate test circuit for the collapse bench, never part of the product. The
* outputs recover as in the recovering stand-in, but no net is named like the
* layout's folding nodes, so their initial conditions are dropped and the bench
* must fail rather than judge a start it did not make.
.subckt rdo_amp VDD VSS INP INN OUTP OUTN VCM RST SEG_ON SEG_CON TRIM0 TRIM1 TRIM2 TRIM3 VBNA VBNB VBPA VBPB VCASP VCASN IPRN IPRP VBST PRR

* Inputs at VCM
rip INP VCM 1e12
rin INN VCM 1e12

* Outputs, settling to levels taken from VCM through a buffer, which leaves the string unloaded
evcm VCMB VSS VCM VSS 1
vop TARGETP VCMB dc 16m
von TARGETN VCMB dc 8m
rop OUTP TARGETP 1meg
ron OUTN TARGETN 1meg

* Folding nets under other names, and CMC
rfan FOLDN_A VDD 1meg
rfap FOLDP_A VDD 1meg
rfbn FOLDN_B VDD 1meg
rfbp FOLDP_B VDD 1meg
rcmc CMC VSS 1meg
.ends rdo_amp
