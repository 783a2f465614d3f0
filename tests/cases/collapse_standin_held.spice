* Stand-in for rdo_amp whose outputs can't start at ground
* Deliberate test circuit for the collapse bench, never part of the product. Ideal
* sources hold both outputs at VCM, so the initial conditions on the outputs can't
* move them, and the bench must print no error figure from that start.
.subckt rdo_amp VDD VSS INP INN OUTP OUTN VCM RST SEG_ON SEG_CON TRIM0 TRIM1 TRIM2 TRIM3 VBNA VBNB VBPA VBPB VCASP VCASN IPRN IPRP VBST PRR

* Inputs at VCM
rip INP VCM 1e12
rin INN VCM 1e12

* Outputs
eop OUTP VSS VCM VSS 1
eon OUTN VSS VCM VSS 1

* Folding nets and CMC
rfan XOTAA_FOLDN VDD 1meg
rfap XOTAA_FOLDP VDD 1meg
rfbn XOTAB_FOLDN VDD 1meg
rfbp XOTAB_FOLDP VDD 1meg
cfan XOTAA_FOLDN VSS 100f
cfap XOTAA_FOLDP VSS 100f
cfbn XOTAB_FOLDN VSS 100f
cfbp XOTAB_FOLDP VSS 100f
rcmc CMC VSS 1meg
.ends rdo_amp
