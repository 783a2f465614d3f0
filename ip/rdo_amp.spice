* Charge amplifier core
.include rdo_ota.spice
.include rdo_cmfb.spice
.subckt rdo_amp VDD VSS INP INN OUTP OUTN VCM RST SEG_ON SEG_CON TRIM0 TRIM1 TRIM2 TRIM3 VBNA VBNB VBPA VBPB VCASP VCASN IPRN IPRP VBST PRR

* Segments and CMFB
XOTAA VDD VSS INP INN OUTP OUTN CMC VBNA VBPA VCASP VCASN VDD rdo_ota
XOTAB VDD VSS INP INN OUTP OUTN CMC VBNB VBPB VCASP VCASN SEG_CON rdo_ota
XCMFB VDD VSS OUTP OUTN VCM CMC VBNA rdo_cmfb

* Fixed feedback capacitors
* Cf and every trim bit are built of one 9.5 fF MIM unit, so the array can be
* drawn common-centroid. Ten units and the wiring between the inputs and the
* outputs of the extracted layout make the mid code.
XCFP1 INP OUTN sky130_fd_pr__cap_mim_m3_1 W=2 L=2 $ 9.5 fF unit, the kit's smallest MIM, top plate on the input node
XCFP2 INP OUTN sky130_fd_pr__cap_mim_m3_1 W=2 L=2 $ unit
XCFP3 INP OUTN sky130_fd_pr__cap_mim_m3_1 W=2 L=2 $ unit
XCFP4 INP OUTN sky130_fd_pr__cap_mim_m3_1 W=2 L=2 $ unit
XCFP5 INP OUTN sky130_fd_pr__cap_mim_m3_1 W=2 L=2 $ unit
XCFP6 INP OUTN sky130_fd_pr__cap_mim_m3_1 W=2 L=2 $ unit
XCFN1 INN OUTP sky130_fd_pr__cap_mim_m3_1 W=2 L=2 $ 9.5 fF unit, the kit's smallest MIM, top plate on the input node
XCFN2 INN OUTP sky130_fd_pr__cap_mim_m3_1 W=2 L=2 $ unit
XCFN3 INN OUTP sky130_fd_pr__cap_mim_m3_1 W=2 L=2 $ unit
XCFN4 INN OUTP sky130_fd_pr__cap_mim_m3_1 W=2 L=2 $ unit
XCFN5 INN OUTP sky130_fd_pr__cap_mim_m3_1 W=2 L=2 $ unit
XCFN6 INN OUTP sky130_fd_pr__cap_mim_m3_1 W=2 L=2 $ unit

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
* Standard-VT, so each can share its input diffusion with the pseudo-resistor
* beside it in one VCM well. The input node then has one short diffusion.
XRSP INP RSTB OUTN VCM sky130_fd_pr__pfet_01v8 W=0.5 L=0.5 nf=1 ad=0.07 as=0.145 pd=0.78 ps=1.58 $ input diffusion shared with XPAP
XRSN INN RSTB OUTP VCM sky130_fd_pr__pfet_01v8 W=0.5 L=0.5 nf=1 ad=0.07 as=0.145 pd=0.78 ps=1.58 $ input diffusion shared with XPAN

* Pseudo-resistors
* Two units in series: the input unit sits in a VCM well with its gate from GA, the
* output unit sits in the output's well with its gate from the output's own network.
* Each limits the current in one direction. Every junction on the input side sits at
* zero bias, and the only diffusions on INP and MIDP are shared ones.
* The input unit is short because its drain-source capacitance couples the clipped
* swing of MIDP into INP, which sets the third harmonic at 70 C.
XPAP INP GA MIDP VCM sky130_fd_pr__pfet_01v8 W=0.5 L=10 nf=1 ad=0.07 as=0.07 pd=0.78 ps=0.78 $ both diffusions shared
XDAP VCM VDD MIDP VCM sky130_fd_pr__pfet_01v8 W=0.5 L=10 nf=1 ad=0.145 as=0.07 pd=1.58 ps=0.78 $ dummy, closes the MIDP diffusion
XPBP MIDP GBN OUTN OUTN sky130_fd_pr__pfet_01v8 W=0.5 L=10 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ output unit
XPAN INN GA MIDN VCM sky130_fd_pr__pfet_01v8 W=0.5 L=10 nf=1 ad=0.07 as=0.07 pd=0.78 ps=0.78 $ both diffusions shared
XDAN VCM VDD MIDN VCM sky130_fd_pr__pfet_01v8 W=0.5 L=10 nf=1 ad=0.145 as=0.07 pd=1.58 ps=0.78 $ dummy, closes the MIDN diffusion
XPBN MIDN GBP OUTP OUTP sky130_fd_pr__pfet_01v8 W=0.5 L=10 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ output unit

* Pseudo-resistor gate, input side
* A replica of four pseudo-resistor units at I1 gives GA1. A follower at Ia and a
* diode at Ib shift it up by about n Vt ln(Ia/Ib), so each unit carries tens of fA
* while every device here runs at 41 pA or more, far above the junction leakage at
* 70 C. The output networks' replicas have eight units, so the input unit carries
* twice the current of the output unit. At 70 C the junctions on INP leak about as
* much as the input unit carries, and the offset they leave grows steeply as that
* ratio nears one. The boost copies add current at I1 and at Ib, so the unit's current rises
* with the square of the ramp current. Each group of copies reaches its node through
* a switch, so their drain junctions leave the node once the ramp has ended.
XGA1 GA1 GA1 VCM VCM sky130_fd_pr__pfet_01v8 W=2 L=10 nf=4 ad=0.29 as=0.29 pd=2.35 ps=2.35 $ four unit fingers, so the input unit carries twice the output unit's current
XGA1S GA1 IPRN VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=20 nf=1 ad=0.15 as=0.15 pd=1.58 ps=1.58 $ I1, one unit of the 41 pA line
XGA3S XA IPRP VDD VDD sky130_fd_pr__pfet_01v8 W=0.5 L=20 nf=1 ad=0.15 as=0.15 pd=1.58 ps=1.58 $ Ia, one unit of the 3 nA line
XGA3 VSS GA1 XA XA sky130_fd_pr__pfet_01v8 W=4 L=20 nf=8 ad=0.58 as=0.58 pd=5.8 ps=5.8 $ follower, eight fingers keep it in weak inversion at Ia
XGA4 GA GA XA XA sky130_fd_pr__pfet_01v8 W=5 L=20 nf=10 ad=0.73 as=0.73 pd=7.3 ps=7.3 $ diode of ten follower fingers
XGA4S GA IPRN VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=20 nf=1 ad=0.15 as=0.15 pd=1.58 ps=1.58 $ Ib, one unit
XGAB1 BA1 VBST VSS VSS sky130_fd_pr__nfet_01v8 W=24 L=2 nf=48 ad=3.6 as=3.6 pd=39.5 ps=39.5 $ boost at I1, 48 copies of the ramp diode
XGAW1 GA1 PRR BA1 VSS sky130_fd_pr__nfet_01v8 W=0.5 L=1 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ cut switch
XGAB2 BA2 VBST VSS VSS sky130_fd_pr__nfet_01v8 W=24 L=2 nf=48 ad=3.6 as=3.6 pd=39.5 ps=39.5 $ boost at Ib, 48 copies of the ramp diode
XGAW2 GA PRR BA2 VSS sky130_fd_pr__nfet_01v8 W=0.5 L=1 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ cut switch

* Pseudo-resistor gate, OUTN side
* The same network rides on OUTN, so the output unit's gate follows its source.
XGBN1 GBN1 GBN1 OUTN OUTN sky130_fd_pr__pfet_01v8 W=4 L=10 nf=8 ad=0.58 as=0.58 pd=4.7 ps=4.7 $ eight fingers of the pseudo-resistor unit, at I1
XGBN1S GBN1 IPRN VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=20 nf=1 ad=0.15 as=0.15 pd=1.58 ps=1.58 $ I1, one unit of the 41 pA line
XGBN3S XBN IPRP VDD VDD sky130_fd_pr__pfet_01v8 W=0.5 L=20 nf=1 ad=0.15 as=0.15 pd=1.58 ps=1.58 $ Ia, one unit of the 3 nA line
XGBN3 VSS GBN1 XBN XBN sky130_fd_pr__pfet_01v8 W=4 L=20 nf=8 ad=0.58 as=0.58 pd=5.8 ps=5.8 $ follower, eight fingers keep it in weak inversion at Ia
XGBN4 GBN GBN XBN XBN sky130_fd_pr__pfet_01v8 W=5 L=20 nf=10 ad=0.73 as=0.73 pd=7.3 ps=7.3 $ diode of ten follower fingers
XGBN4S GBN IPRN VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=20 nf=1 ad=0.15 as=0.15 pd=1.58 ps=1.58 $ Ib, one unit
XGBNB1 BBN1 VBST VSS VSS sky130_fd_pr__nfet_01v8 W=24 L=2 nf=48 ad=3.6 as=3.6 pd=39.5 ps=39.5 $ boost at I1, 48 copies of the ramp diode
XGBNW1 GBN1 PRR BBN1 VSS sky130_fd_pr__nfet_01v8 W=0.5 L=1 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ cut switch
XGBNB2 BBN2 VBST VSS VSS sky130_fd_pr__nfet_01v8 W=24 L=2 nf=48 ad=3.6 as=3.6 pd=39.5 ps=39.5 $ boost at Ib, 48 copies of the ramp diode
XGBNW2 GBN PRR BBN2 VSS sky130_fd_pr__nfet_01v8 W=0.5 L=1 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ cut switch

* Pseudo-resistor gate, OUTP side
XGBP1 GBP1 GBP1 OUTP OUTP sky130_fd_pr__pfet_01v8 W=4 L=10 nf=8 ad=0.58 as=0.58 pd=4.7 ps=4.7 $ eight fingers of the pseudo-resistor unit, at I1
XGBP1S GBP1 IPRN VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=20 nf=1 ad=0.15 as=0.15 pd=1.58 ps=1.58 $ I1, one unit of the 41 pA line
XGBP3S XBP IPRP VDD VDD sky130_fd_pr__pfet_01v8 W=0.5 L=20 nf=1 ad=0.15 as=0.15 pd=1.58 ps=1.58 $ Ia, one unit of the 3 nA line
XGBP3 VSS GBP1 XBP XBP sky130_fd_pr__pfet_01v8 W=4 L=20 nf=8 ad=0.58 as=0.58 pd=5.8 ps=5.8 $ follower, eight fingers keep it in weak inversion at Ia
XGBP4 GBP GBP XBP XBP sky130_fd_pr__pfet_01v8 W=5 L=20 nf=10 ad=0.73 as=0.73 pd=7.3 ps=7.3 $ diode of ten follower fingers
XGBP4S GBP IPRN VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=20 nf=1 ad=0.15 as=0.15 pd=1.58 ps=1.58 $ Ib, one unit
XGBPB1 BBP1 VBST VSS VSS sky130_fd_pr__nfet_01v8 W=24 L=2 nf=48 ad=3.6 as=3.6 pd=39.5 ps=39.5 $ boost at I1, 48 copies of the ramp diode
XGBPW1 GBP1 PRR BBP1 VSS sky130_fd_pr__nfet_01v8 W=0.5 L=1 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ cut switch
XGBPB2 BBP2 VBST VSS VSS sky130_fd_pr__nfet_01v8 W=24 L=2 nf=48 ad=3.6 as=3.6 pd=39.5 ps=39.5 $ boost at Ib, 48 copies of the ramp diode
XGBPW2 GBP PRR BBP2 VSS sky130_fd_pr__nfet_01v8 W=0.5 L=1 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ cut switch

* Trim array, INP side
* Bit 0 is two units in series, because the kit draws no smaller capacitor that
* Magic extracts from a flat layout. Its middle node is reset with the inputs.
XCP0A INP M0P sky130_fd_pr__cap_mim_m3_1 W=2 L=2 $ 4.8 fF with its partner
XCP0B M0P T0P sky130_fd_pr__cap_mim_m3_1 W=2 L=2 $ unit
XRPM0 M0P RSTB VCM VCM sky130_fd_pr__pfet_01v8 W=0.5 L=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ zero-bias junctions in the VCM well
XSP0ON T0P TRIM0 OUTN VSS sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ lvt passes the output level
XSP0OP T0P TB0 OUTN VDD sky130_fd_pr__pfet_01v8_lvt W=0.42 L=0.35 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ lvt passes the output level
XSP0CN T0P TB0 VCM VSS sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ lvt passes VCM
XSP0CP T0P TRIM0 VCM VDD sky130_fd_pr__pfet_01v8_lvt W=0.42 L=0.35 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ lvt passes VCM
XCP1 INP T1P sky130_fd_pr__cap_mim_m3_1 W=2 L=2 $ unit
XSP1ON T1P TRIM1 OUTN VSS sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ lvt passes the output level
XSP1OP T1P TB1 OUTN VDD sky130_fd_pr__pfet_01v8_lvt W=0.42 L=0.35 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ lvt passes the output level
XSP1CN T1P TB1 VCM VSS sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ lvt passes VCM
XSP1CP T1P TRIM1 VCM VDD sky130_fd_pr__pfet_01v8_lvt W=0.42 L=0.35 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ lvt passes VCM
XCP2A INP T2P sky130_fd_pr__cap_mim_m3_1 W=2 L=2 $ unit
XCP2B INP T2P sky130_fd_pr__cap_mim_m3_1 W=2 L=2 $ unit
XSP2ON T2P TRIM2 OUTN VSS sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ lvt passes the output level
XSP2OP T2P TB2 OUTN VDD sky130_fd_pr__pfet_01v8_lvt W=0.42 L=0.35 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ lvt passes the output level
XSP2CN T2P TB2 VCM VSS sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ lvt passes VCM
XSP2CP T2P TRIM2 VCM VDD sky130_fd_pr__pfet_01v8_lvt W=0.42 L=0.35 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ lvt passes VCM
XCP3A INP T3P sky130_fd_pr__cap_mim_m3_1 W=2 L=2 $ unit
XCP3B INP T3P sky130_fd_pr__cap_mim_m3_1 W=2 L=2 $ unit
XCP3C INP T3P sky130_fd_pr__cap_mim_m3_1 W=2 L=2 $ unit
XCP3D INP T3P sky130_fd_pr__cap_mim_m3_1 W=2 L=2 $ unit
XSP3ON T3P TRIM3 OUTN VSS sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ lvt passes the output level
XSP3OP T3P TB3 OUTN VDD sky130_fd_pr__pfet_01v8_lvt W=0.42 L=0.35 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ lvt passes the output level
XSP3CN T3P TB3 VCM VSS sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ lvt passes VCM
XSP3CP T3P TRIM3 VCM VDD sky130_fd_pr__pfet_01v8_lvt W=0.42 L=0.35 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ lvt passes VCM

* Trim array, INN side
XCN0A INN M0N sky130_fd_pr__cap_mim_m3_1 W=2 L=2 $ unit
XCN0B M0N T0N sky130_fd_pr__cap_mim_m3_1 W=2 L=2 $ unit
XRNM0 M0N RSTB VCM VCM sky130_fd_pr__pfet_01v8 W=0.5 L=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ as the reset switches
XSN0ON T0N TRIM0 OUTP VSS sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ lvt passes the output level
XSN0OP T0N TB0 OUTP VDD sky130_fd_pr__pfet_01v8_lvt W=0.42 L=0.35 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ lvt passes the output level
XSN0CN T0N TB0 VCM VSS sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ lvt passes VCM
XSN0CP T0N TRIM0 VCM VDD sky130_fd_pr__pfet_01v8_lvt W=0.42 L=0.35 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ lvt passes VCM
XCN1 INN T1N sky130_fd_pr__cap_mim_m3_1 W=2 L=2 $ unit
XSN1ON T1N TRIM1 OUTP VSS sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ lvt passes the output level
XSN1OP T1N TB1 OUTP VDD sky130_fd_pr__pfet_01v8_lvt W=0.42 L=0.35 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ lvt passes the output level
XSN1CN T1N TB1 VCM VSS sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ lvt passes VCM
XSN1CP T1N TRIM1 VCM VDD sky130_fd_pr__pfet_01v8_lvt W=0.42 L=0.35 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ lvt passes VCM
XCN2A INN T2N sky130_fd_pr__cap_mim_m3_1 W=2 L=2 $ unit
XCN2B INN T2N sky130_fd_pr__cap_mim_m3_1 W=2 L=2 $ unit
XSN2ON T2N TRIM2 OUTP VSS sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ lvt passes the output level
XSN2OP T2N TB2 OUTP VDD sky130_fd_pr__pfet_01v8_lvt W=0.42 L=0.35 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ lvt passes the output level
XSN2CN T2N TB2 VCM VSS sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ lvt passes VCM
XSN2CP T2N TRIM2 VCM VDD sky130_fd_pr__pfet_01v8_lvt W=0.42 L=0.35 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ lvt passes VCM
XCN3A INN T3N sky130_fd_pr__cap_mim_m3_1 W=2 L=2 $ unit
XCN3B INN T3N sky130_fd_pr__cap_mim_m3_1 W=2 L=2 $ unit
XCN3C INN T3N sky130_fd_pr__cap_mim_m3_1 W=2 L=2 $ unit
XCN3D INN T3N sky130_fd_pr__cap_mim_m3_1 W=2 L=2 $ unit
XSN3ON T3N TRIM3 OUTP VSS sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ lvt passes the output level
XSN3OP T3N TB3 OUTP VDD sky130_fd_pr__pfet_01v8_lvt W=0.42 L=0.35 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ lvt passes the output level
XSN3CN T3N TB3 VCM VSS sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ lvt passes VCM
XSN3CP T3N TRIM3 VCM VDD sky130_fd_pr__pfet_01v8_lvt W=0.42 L=0.35 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ lvt passes VCM

.ends rdo_amp
