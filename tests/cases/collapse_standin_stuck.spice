* Stand-in for rdo_amp that stays collapsed
* Deliberate test circuit for the collapse bench, never part of the product. Each
* output is pulled towards VCM times a steep switch of its own level at 0.3 V, so
* it has two stable states, at VCM and near ground. Started at ground it stays
* there, and the common-mode error at the end of the run is VCM itself, 800 mV.
* The folding nets and CMC carry the layout's names and stay low.
.subckt rdo_amp VDD VSS INP INN OUTP OUTN VCM RST SEG_ON SEG_CON TRIM0 TRIM1 TRIM2 TRIM3 VBNA VBNB VBPA VBPB VCASP VCASN IPRN IPRP VBST PRR

* Inputs at VCM
rip INP VCM 1e12
rin INN VCM 1e12

* Outputs, each latched by its own level
bop VSS OUTP i = (v(VCM) / (1 + exp((0.3 - v(OUTP)) / 0.02)) - v(OUTP)) / 1meg
bon VSS OUTN i = (v(VCM) / (1 + exp((0.3 - v(OUTN)) / 0.02)) - v(OUTN)) / 1meg

* Folding nets and CMC, following the outputs down
rfan XOTAA_FOLDN OUTP 1meg
rfap XOTAA_FOLDP OUTN 1meg
rfbn XOTAB_FOLDN OUTP 1meg
rfbp XOTAB_FOLDP OUTN 1meg
cfan XOTAA_FOLDN VSS 100f
cfap XOTAA_FOLDP VSS 100f
cfbn XOTAB_FOLDN VSS 100f
cfbp XOTAB_FOLDP VSS 100f
rcmc CMC VSS 1meg
.ends rdo_amp
