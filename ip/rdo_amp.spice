* Charge amplifier core
.include rdo_ota.spice
.include rdo_cmfb.spice
.subckt rdo_amp VDD VSS INP INN OUTP OUTN VCM RST SEG_ON SEG_CON TRIM0 TRIM1 TRIM2 TRIM3 VBNA VBNB VBPA VBPB VCASP VCASN IPR

* Segments and CMFB
XOTAA VDD VSS INP INN OUTP OUTN CMC VBNA VBPA VCASP VCASN VDD rdo_ota
XOTAB VDD VSS INP INN OUTP OUTN CMC VBNB VBPB VCASP VCASN SEG_CON rdo_ota
XCMFB VDD VSS OUTP OUTN VCM CMC VBNA rdo_cmfb

* Fixed feedback capacitors
XCFP INP OUTN sky130_fd_pr__cap_mim_m3_1 W=6.27 L=6.27 $ 82.5 fF, centres the trim codes over the cap corners, top plate on the input node
XCFN INN OUTP sky130_fd_pr__cap_mim_m3_1 W=6.27 L=6.27 $ 82.5 fF, centres the trim codes over the cap corners, top plate on the input node

* Control complements
XIRN RSTB RST VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum logic
XIRP RSTB RST VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ minimum logic
XIT0N TB0 TRIM0 VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum logic
XIT0P TB0 TRIM0 VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ minimum logic
XIT1N TB1 TRIM1 VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum logic
XIT1P TB1 TRIM1 VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ minimum logic
XIT2N TB2 TRIM2 VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum logic
XIT2P TB2 TRIM2 VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ minimum logic
XIT3N TB3 TRIM3 VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum logic
XIT3P TB3 TRIM3 VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ minimum logic

* Reset switches
* The wells sit at VCM, so no junction on the input node is reverse-biased.
XRSP INP RSTB OUTN VCM sky130_fd_pr__pfet_01v8_lvt W=0.42 L=0.35 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum diffusion on the input node, lvt passes VCM
XRSN INN RSTB OUTP VCM sky130_fd_pr__pfet_01v8_lvt W=0.42 L=0.35 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum diffusion on the input node, lvt passes VCM

* Pseudo-resistors
* Two halves in series: the input half has its gate set from VCM and the output half
* has gate and well following the output, so each half limits the current in one
* direction and the resistance stays above its small-signal value at full swing.
* They are standard-VT, because an lvt pfet at fast 70 C passes more than the
* replica current with no gate drive at all. Replica and halves share one unit, so
* the ratio of 128 holds at every corner.
XPAP1 INP GA PAP1 VCM sky130_fd_pr__pfet_01v8 W=0.5 L=20 nf=1 ad=0.15 as=0.15 pd=1.58 ps=1.58 $ four units in series
XPAP2 PAP1 GA PAP2 VCM sky130_fd_pr__pfet_01v8 W=0.5 L=20 nf=1 ad=0.15 as=0.15 pd=1.58 ps=1.58 $ unit
XPAP3 PAP2 GA PAP3 VCM sky130_fd_pr__pfet_01v8 W=0.5 L=20 nf=1 ad=0.15 as=0.15 pd=1.58 ps=1.58 $ unit
XPAP4 PAP3 GA MIDP VCM sky130_fd_pr__pfet_01v8 W=0.5 L=20 nf=1 ad=0.15 as=0.15 pd=1.58 ps=1.58 $ unit
XPBP1 MIDP GBN PBP1 OUTN sky130_fd_pr__pfet_01v8 W=0.5 L=20 nf=1 ad=0.15 as=0.15 pd=1.58 ps=1.58 $ four units in series
XPBP2 PBP1 GBN PBP2 OUTN sky130_fd_pr__pfet_01v8 W=0.5 L=20 nf=1 ad=0.15 as=0.15 pd=1.58 ps=1.58 $ unit
XPBP3 PBP2 GBN PBP3 OUTN sky130_fd_pr__pfet_01v8 W=0.5 L=20 nf=1 ad=0.15 as=0.15 pd=1.58 ps=1.58 $ unit
XPBP4 PBP3 GBN OUTN OUTN sky130_fd_pr__pfet_01v8 W=0.5 L=20 nf=1 ad=0.15 as=0.15 pd=1.58 ps=1.58 $ unit
XPAN1 INN GA PAN1 VCM sky130_fd_pr__pfet_01v8 W=0.5 L=20 nf=1 ad=0.15 as=0.15 pd=1.58 ps=1.58 $ four units in series
XPAN2 PAN1 GA PAN2 VCM sky130_fd_pr__pfet_01v8 W=0.5 L=20 nf=1 ad=0.15 as=0.15 pd=1.58 ps=1.58 $ unit
XPAN3 PAN2 GA PAN3 VCM sky130_fd_pr__pfet_01v8 W=0.5 L=20 nf=1 ad=0.15 as=0.15 pd=1.58 ps=1.58 $ unit
XPAN4 PAN3 GA MIDN VCM sky130_fd_pr__pfet_01v8 W=0.5 L=20 nf=1 ad=0.15 as=0.15 pd=1.58 ps=1.58 $ unit
XPBN1 MIDN GBP PBN1 OUTP sky130_fd_pr__pfet_01v8 W=0.5 L=20 nf=1 ad=0.15 as=0.15 pd=1.58 ps=1.58 $ four units in series
XPBN2 PBN1 GBP PBN2 OUTP sky130_fd_pr__pfet_01v8 W=0.5 L=20 nf=1 ad=0.15 as=0.15 pd=1.58 ps=1.58 $ unit
XPBN3 PBN2 GBP PBN3 OUTP sky130_fd_pr__pfet_01v8 W=0.5 L=20 nf=1 ad=0.15 as=0.15 pd=1.58 ps=1.58 $ unit
XPBN4 PBN3 GBP OUTP OUTP sky130_fd_pr__pfet_01v8 W=0.5 L=20 nf=1 ad=0.15 as=0.15 pd=1.58 ps=1.58 $ unit

* Pseudo-resistor replicas
XRA VCM GA GA VCM sky130_fd_pr__pfet_01v8 W=16 L=20 nf=32 ad=2.39 as=2.39 pd=17.88 ps=17.88 $ 32 units in parallel
XRBN OUTN GBN GBN OUTN sky130_fd_pr__pfet_01v8 W=16 L=20 nf=32 ad=2.39 as=2.39 pd=17.88 ps=17.88 $ 32 units, follows OUTN
XRBP OUTP GBP GBP OUTP sky130_fd_pr__pfet_01v8 W=16 L=20 nf=32 ad=2.39 as=2.39 pd=17.88 ps=17.88 $ 32 units, follows OUTP
XIA GA IPR VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=20 nf=1 ad=0.15 as=0.15 pd=1.58 ps=1.58 $ unit copy of the IPR line
XIBN GBN IPR VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=20 nf=1 ad=0.15 as=0.15 pd=1.58 ps=1.58 $ unit copy of the IPR line
XIBP GBP IPR VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=20 nf=1 ad=0.15 as=0.15 pd=1.58 ps=1.58 $ unit copy of the IPR line

* Trim array, INP side
XCP0A INP T0P VSS sky130_fd_pr__cap_vpp_01p8x01p8_m1m2_noshield $ 0.8 fF, three make the 2.35 fF bit
XCP0B INP T0P VSS sky130_fd_pr__cap_vpp_01p8x01p8_m1m2_noshield $ 0.8 fF
XCP0C INP T0P VSS sky130_fd_pr__cap_vpp_01p8x01p8_m1m2_noshield $ 0.8 fF
XSP0ON T0P TRIM0 OUTN VSS sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ lvt passes the output level
XSP0OP T0P TB0 OUTN VDD sky130_fd_pr__pfet_01v8_lvt W=0.42 L=0.35 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ lvt passes the output level
XSP0CN T0P TB0 VCM VSS sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ lvt passes VCM
XSP0CP T0P TRIM0 VCM VDD sky130_fd_pr__pfet_01v8_lvt W=0.42 L=0.35 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ lvt passes VCM
XCP1A INP T1P VSS sky130_fd_pr__cap_vpp_02p4x04p6_m1m2_noshield $ 4.4 fF, with 0.8 fF makes the 5.15 fF bit
XCP1B INP T1P VSS sky130_fd_pr__cap_vpp_01p8x01p8_m1m2_noshield $ 0.8 fF
XSP1ON T1P TRIM1 OUTN VSS sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ lvt passes the output level
XSP1OP T1P TB1 OUTN VDD sky130_fd_pr__pfet_01v8_lvt W=0.42 L=0.35 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ lvt passes the output level
XSP1CN T1P TB1 VCM VSS sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ lvt passes VCM
XSP1CP T1P TRIM1 VCM VDD sky130_fd_pr__pfet_01v8_lvt W=0.42 L=0.35 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ lvt passes VCM
XCP2 INP T2P sky130_fd_pr__cap_mim_m3_1 W=2.09 L=2.09 $ 10 fF bit
XSP2ON T2P TRIM2 OUTN VSS sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ lvt passes the output level
XSP2OP T2P TB2 OUTN VDD sky130_fd_pr__pfet_01v8_lvt W=0.42 L=0.35 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ lvt passes the output level
XSP2CN T2P TB2 VCM VSS sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ lvt passes VCM
XSP2CP T2P TRIM2 VCM VDD sky130_fd_pr__pfet_01v8_lvt W=0.42 L=0.35 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ lvt passes VCM
XCP3 INP T3P sky130_fd_pr__cap_mim_m3_1 W=3.01 L=3.01 $ 20 fF bit
XSP3ON T3P TRIM3 OUTN VSS sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ lvt passes the output level
XSP3OP T3P TB3 OUTN VDD sky130_fd_pr__pfet_01v8_lvt W=0.42 L=0.35 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ lvt passes the output level
XSP3CN T3P TB3 VCM VSS sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ lvt passes VCM
XSP3CP T3P TRIM3 VCM VDD sky130_fd_pr__pfet_01v8_lvt W=0.42 L=0.35 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ lvt passes VCM

* Trim array, INN side
XCN0A INN T0N VSS sky130_fd_pr__cap_vpp_01p8x01p8_m1m2_noshield $ 0.8 fF, three make the 2.35 fF bit
XCN0B INN T0N VSS sky130_fd_pr__cap_vpp_01p8x01p8_m1m2_noshield $ 0.8 fF
XCN0C INN T0N VSS sky130_fd_pr__cap_vpp_01p8x01p8_m1m2_noshield $ 0.8 fF
XSN0ON T0N TRIM0 OUTP VSS sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ lvt passes the output level
XSN0OP T0N TB0 OUTP VDD sky130_fd_pr__pfet_01v8_lvt W=0.42 L=0.35 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ lvt passes the output level
XSN0CN T0N TB0 VCM VSS sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ lvt passes VCM
XSN0CP T0N TRIM0 VCM VDD sky130_fd_pr__pfet_01v8_lvt W=0.42 L=0.35 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ lvt passes VCM
XCN1A INN T1N VSS sky130_fd_pr__cap_vpp_02p4x04p6_m1m2_noshield $ 4.4 fF, with 0.8 fF makes the 5.15 fF bit
XCN1B INN T1N VSS sky130_fd_pr__cap_vpp_01p8x01p8_m1m2_noshield $ 0.8 fF
XSN1ON T1N TRIM1 OUTP VSS sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ lvt passes the output level
XSN1OP T1N TB1 OUTP VDD sky130_fd_pr__pfet_01v8_lvt W=0.42 L=0.35 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ lvt passes the output level
XSN1CN T1N TB1 VCM VSS sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ lvt passes VCM
XSN1CP T1N TRIM1 VCM VDD sky130_fd_pr__pfet_01v8_lvt W=0.42 L=0.35 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ lvt passes VCM
XCN2 INN T2N sky130_fd_pr__cap_mim_m3_1 W=2.09 L=2.09 $ 10 fF bit
XSN2ON T2N TRIM2 OUTP VSS sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ lvt passes the output level
XSN2OP T2N TB2 OUTP VDD sky130_fd_pr__pfet_01v8_lvt W=0.42 L=0.35 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ lvt passes the output level
XSN2CN T2N TB2 VCM VSS sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ lvt passes VCM
XSN2CP T2N TRIM2 VCM VDD sky130_fd_pr__pfet_01v8_lvt W=0.42 L=0.35 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ lvt passes VCM
XCN3 INN T3N sky130_fd_pr__cap_mim_m3_1 W=3.01 L=3.01 $ 20 fF bit
XSN3ON T3N TRIM3 OUTP VSS sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ lvt passes the output level
XSN3OP T3N TB3 OUTP VDD sky130_fd_pr__pfet_01v8_lvt W=0.42 L=0.35 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ lvt passes the output level
XSN3CN T3N TB3 VCM VSS sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ lvt passes VCM
XSN3CP T3N TRIM3 VCM VDD sky130_fd_pr__pfet_01v8_lvt W=0.42 L=0.35 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ lvt passes VCM

* Wire estimates
CWIP INP VSS 5f
CWIN INN VSS 5f
CWOP OUTP VSS 15f
CWON OUTN VSS 15f

.ends rdo_amp
