* Stand-in for rdo_amp that leaves the collapsed state
* Deliberate test circuit for the collapse bench, never part of the product. Each
* output settles through 1 Mohm and the bench's 2 pF (tau 2 us) to a level of its
* own, OUTP to VCM + 16 mV and OUTN to VCM + 8 mV. From outputs at ground:
*   |common mode - VCM| at the end of the run is 12 mV, OUTP - OUTN is +8 mV
*   the common mode comes within 25 mV of its level at rest after
*   tau ln((VCM + 12 mV) / 25 mV), about 6.96 us
* The folding nets and CMC carry the layout's names and rise to VDD once released.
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
