* Stand-in for rdo_amp with one OTA segment
* Deliberate test circuit for the stab bench, never part of the product. It is
* stab_standin_hi62 without segment B, so no XOTAB device drives OUTP or OUTN,
* the loops can't be cut as in rdo_amp and the bench must fail.
.model stab_nmos nmos level=1 vto=0.6 kp=2e-4
.model stab_pmos pmos level=1 vto=-0.6 kp=2e-4
.subckt rdo_amp VDD VSS INP INN OUTP OUTN VCM RST SEG_ON SEG_CON TRIM0 TRIM1 TRIM2 TRIM3 VBNA VBNB VBPA VBPB VCASP VCASN IPRN IPRP VBST PRR

* Inputs at VCM, outside both loops
rip INP VCM 1e9
rin INN VCM 1e9

* Output loads
cop OUTP VSS 18p
con OUTN VSS 18p

* First stage, gm1 20 uS into R1 and C1
m1p N1P OUTN T1 VSS stab_nmos w=1 l=1
m1n N1N OUTP T1 VSS stab_nmos w=1 l=1
i1 T1 VSS 2u
r1p VDD N1P 500k
r1n VDD N1N 500k
c1p N1P VSS 60f
c1n N1N VSS 60f

* Mode capacitors of the first stage
c1sp N1P S1P 80f
c1sn N1N S1N 80f
m1sp S1P SEG_CON VDD VDD stab_pmos w=50 l=1
m1sn S1N SEG_CON VDD VDD stab_pmos w=50 l=1

* Segment A, gm2 and gml 20 uS, 200 Mohm on each output
m2ap OUTP N1P XOTAA_T VSS stab_nmos w=1 l=1
m2an OUTN N1N XOTAA_T VSS stab_nmos w=1 l=1
i2a XOTAA_T VSS 2u
mlap OUTP CMC XOTAA_VP XOTAA_VP stab_pmos w=1 l=1
mlan OUTN CMC XOTAA_VP XOTAA_VP stab_pmos w=1 l=1
vpa XOTAA_VP VDD 0
roap OUTP XOTAA_REF 200meg
roan OUTN XOTAA_REF 200meg
vra XOTAA_REF VSS 0.8

* Common-mode feedback, gmc 20 uS into Rc and Cc
* Rc sits on the CMFB side of CMC, so the bench's cut has a finite source impedance.
* 550 kohm at 2 uA puts CMC at the 1.1 V that the loads need for 1 uA each.
mcsp VSS OUTP XCMFB_TP XCMFB_TP stab_pmos w=1 l=1
mcrp CMC VCM XCMFB_TP XCMFB_TP stab_pmos w=1 l=1
icp VDD XCMFB_TP 2u
mcsn VSS OUTN XCMFB_TN XCMFB_TN stab_pmos w=1 l=1
mcrn CMC VCM XCMFB_TN XCMFB_TN stab_pmos w=1 l=1
icn VDD XCMFB_TN 2u
rc CMC XCMFB_VSS 550k
vcs XCMFB_VSS VSS 0
cc CMC VSS 40f

* Mode capacitor of CMC
ccs CMC S2 100f
mcs S2 SEG_CON VDD VDD stab_pmos w=50 l=1
.ends rdo_amp
