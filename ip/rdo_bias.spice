* Bias distribution
.subckt rdo_bias VDD VSS IREF SEG_ON VBNC VBNA VBNB VBPA VBPB VCASP VCASN IPR

* Master diode
XMN0 IREF IREF VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ unit cell of every n mirror, 1 uA

* P line, 2 uA
* Standard pfets need 1.2 V of gate drive, so every analog pfet is lvt.
XMN1 VBPA IREF VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ unit copy
XMN2 VBPA IREF VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ unit copy
XMP1 XP1 VBPA VDD VDD sky130_fd_pr__pfet_01v8_lvt W=12 L=4 nf=2 ad=1.31 as=1.31 pd=9.87 ps=9.87 $ two fingers of a W=72 L=4 folding source, 2 uA
XMP1C VBPA VCASP XP1 VDD sky130_fd_pr__pfet_01v8_lvt W=16 L=3 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ near the OTA cascode density, so the diode sees a folding node's drain voltage

* N lines, 1 uA each
* The OTA tails and the comparator tails get diodes of their own, so comparator kick stays off the OTA.
XMP2 XP2 VBPA VDD VDD sky130_fd_pr__pfet_01v8_lvt W=6 L=4 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ one finger of a folding source, 1 uA
XMP2C VBNA VCASP XP2 VDD sky130_fd_pr__pfet_01v8_lvt W=8 L=3 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ cascode, keeps the tail reference at 1 uA
XMN3 VBNA VBNA VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ unit diode
XMP3 VBNC VBPA VDD VDD sky130_fd_pr__pfet_01v8_lvt W=6 L=4 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ one finger of a folding source, 1 uA
XMN4 VBNC VBNC VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ unit diode

* P cascode line, 1 uA
XMN5 VCASP IREF VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ unit copy
XMP4 VCASP VCASP VDD VDD sky130_fd_pr__pfet_01v8_lvt W=0.42 L=2 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ cascode type in strong inversion, leaves the output cascodes room at slow 70 C

* N cascode line, 1 uA
XMP5 VCASN VBPA VDD VDD sky130_fd_pr__pfet_01v8_lvt W=6 L=4 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ one finger of a folding source, 1 uA
XMN6 VCASN VCASN SCN VSS sky130_fd_pr__nfet_01v8 W=0.42 L=5 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ cascode type in strong inversion, a sink's headroom above the cascodes
XRCN SCN VSS VSS sky130_fd_pr__res_high_po W=0.35 L=185 $ 200 kohm adds the sinks' 0.19 V resistor drop

* Pseudo-resistor line
* Every stage below 25 nA divides by 8 or 10 with identical W=0.5 L=20 standard-VT units, the narrowest that model at every corner, because
* subthreshold mirrors of unequal geometry are off by up to 25 times.
XMN7 NR1 IREF VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=20 nf=1 ad=0.15 as=0.15 pd=1.58 ps=1.58 $ 25 nA, strong-inversion ratio to the unit
XMPR11 NR1 NR1 VDD VDD sky130_fd_pr__pfet_01v8 W=0.5 L=20 nf=1 ad=0.15 as=0.15 pd=1.58 ps=1.58 $ diode of 8 units
XMPR12 NR1 NR1 VDD VDD sky130_fd_pr__pfet_01v8 W=0.5 L=20 nf=1 ad=0.15 as=0.15 pd=1.58 ps=1.58 $ unit
XMPR13 NR1 NR1 VDD VDD sky130_fd_pr__pfet_01v8 W=0.5 L=20 nf=1 ad=0.15 as=0.15 pd=1.58 ps=1.58 $ unit
XMPR14 NR1 NR1 VDD VDD sky130_fd_pr__pfet_01v8 W=0.5 L=20 nf=1 ad=0.15 as=0.15 pd=1.58 ps=1.58 $ unit
XMPR15 NR1 NR1 VDD VDD sky130_fd_pr__pfet_01v8 W=0.5 L=20 nf=1 ad=0.15 as=0.15 pd=1.58 ps=1.58 $ unit
XMPR16 NR1 NR1 VDD VDD sky130_fd_pr__pfet_01v8 W=0.5 L=20 nf=1 ad=0.15 as=0.15 pd=1.58 ps=1.58 $ unit
XMPR17 NR1 NR1 VDD VDD sky130_fd_pr__pfet_01v8 W=0.5 L=20 nf=1 ad=0.15 as=0.15 pd=1.58 ps=1.58 $ unit
XMPR18 NR1 NR1 VDD VDD sky130_fd_pr__pfet_01v8 W=0.5 L=20 nf=1 ad=0.15 as=0.15 pd=1.58 ps=1.58 $ unit
XMPR1C NR2 NR1 VDD VDD sky130_fd_pr__pfet_01v8 W=0.5 L=20 nf=1 ad=0.15 as=0.15 pd=1.58 ps=1.58 $ 2.6 nA
XMNR21 NR2 NR2 VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=20 nf=1 ad=0.15 as=0.15 pd=1.58 ps=1.58 $ diode of 8 units
XMNR22 NR2 NR2 VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=20 nf=1 ad=0.15 as=0.15 pd=1.58 ps=1.58 $ unit
XMNR23 NR2 NR2 VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=20 nf=1 ad=0.15 as=0.15 pd=1.58 ps=1.58 $ unit
XMNR24 NR2 NR2 VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=20 nf=1 ad=0.15 as=0.15 pd=1.58 ps=1.58 $ unit
XMNR25 NR2 NR2 VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=20 nf=1 ad=0.15 as=0.15 pd=1.58 ps=1.58 $ unit
XMNR26 NR2 NR2 VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=20 nf=1 ad=0.15 as=0.15 pd=1.58 ps=1.58 $ unit
XMNR27 NR2 NR2 VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=20 nf=1 ad=0.15 as=0.15 pd=1.58 ps=1.58 $ unit
XMNR28 NR2 NR2 VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=20 nf=1 ad=0.15 as=0.15 pd=1.58 ps=1.58 $ unit
XMNR2C NR3 NR2 VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=20 nf=1 ad=0.15 as=0.15 pd=1.58 ps=1.58 $ 330 pA
XMPR31 NR3 NR3 VDD VDD sky130_fd_pr__pfet_01v8 W=0.5 L=20 nf=1 ad=0.15 as=0.15 pd=1.58 ps=1.58 $ diode of 8 units
XMPR32 NR3 NR3 VDD VDD sky130_fd_pr__pfet_01v8 W=0.5 L=20 nf=1 ad=0.15 as=0.15 pd=1.58 ps=1.58 $ unit
XMPR33 NR3 NR3 VDD VDD sky130_fd_pr__pfet_01v8 W=0.5 L=20 nf=1 ad=0.15 as=0.15 pd=1.58 ps=1.58 $ unit
XMPR34 NR3 NR3 VDD VDD sky130_fd_pr__pfet_01v8 W=0.5 L=20 nf=1 ad=0.15 as=0.15 pd=1.58 ps=1.58 $ unit
XMPR35 NR3 NR3 VDD VDD sky130_fd_pr__pfet_01v8 W=0.5 L=20 nf=1 ad=0.15 as=0.15 pd=1.58 ps=1.58 $ unit
XMPR36 NR3 NR3 VDD VDD sky130_fd_pr__pfet_01v8 W=0.5 L=20 nf=1 ad=0.15 as=0.15 pd=1.58 ps=1.58 $ unit
XMPR37 NR3 NR3 VDD VDD sky130_fd_pr__pfet_01v8 W=0.5 L=20 nf=1 ad=0.15 as=0.15 pd=1.58 ps=1.58 $ unit
XMPR38 NR3 NR3 VDD VDD sky130_fd_pr__pfet_01v8 W=0.5 L=20 nf=1 ad=0.15 as=0.15 pd=1.58 ps=1.58 $ unit
XMPR3C NR4 NR3 VDD VDD sky130_fd_pr__pfet_01v8 W=0.5 L=20 nf=1 ad=0.15 as=0.15 pd=1.58 ps=1.58 $ 41 pA
XMNR41 NR4 NR4 VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=20 nf=1 ad=0.15 as=0.15 pd=1.58 ps=1.58 $ diode of 8 units
XMNR42 NR4 NR4 VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=20 nf=1 ad=0.15 as=0.15 pd=1.58 ps=1.58 $ unit
XMNR43 NR4 NR4 VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=20 nf=1 ad=0.15 as=0.15 pd=1.58 ps=1.58 $ unit
XMNR44 NR4 NR4 VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=20 nf=1 ad=0.15 as=0.15 pd=1.58 ps=1.58 $ unit
XMNR45 NR4 NR4 VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=20 nf=1 ad=0.15 as=0.15 pd=1.58 ps=1.58 $ unit
XMNR46 NR4 NR4 VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=20 nf=1 ad=0.15 as=0.15 pd=1.58 ps=1.58 $ unit
XMNR47 NR4 NR4 VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=20 nf=1 ad=0.15 as=0.15 pd=1.58 ps=1.58 $ unit
XMNR48 NR4 NR4 VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=20 nf=1 ad=0.15 as=0.15 pd=1.58 ps=1.58 $ unit
XMNR4C NR5 NR4 VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=20 nf=1 ad=0.15 as=0.15 pd=1.58 ps=1.58 $ 5 pA
XMPR51 NR5 NR5 VDD VDD sky130_fd_pr__pfet_01v8 W=0.5 L=20 nf=1 ad=0.15 as=0.15 pd=1.58 ps=1.58 $ diode of 10 units
XMPR52 NR5 NR5 VDD VDD sky130_fd_pr__pfet_01v8 W=0.5 L=20 nf=1 ad=0.15 as=0.15 pd=1.58 ps=1.58 $ unit
XMPR53 NR5 NR5 VDD VDD sky130_fd_pr__pfet_01v8 W=0.5 L=20 nf=1 ad=0.15 as=0.15 pd=1.58 ps=1.58 $ unit
XMPR54 NR5 NR5 VDD VDD sky130_fd_pr__pfet_01v8 W=0.5 L=20 nf=1 ad=0.15 as=0.15 pd=1.58 ps=1.58 $ unit
XMPR55 NR5 NR5 VDD VDD sky130_fd_pr__pfet_01v8 W=0.5 L=20 nf=1 ad=0.15 as=0.15 pd=1.58 ps=1.58 $ unit
XMPR56 NR5 NR5 VDD VDD sky130_fd_pr__pfet_01v8 W=0.5 L=20 nf=1 ad=0.15 as=0.15 pd=1.58 ps=1.58 $ unit
XMPR57 NR5 NR5 VDD VDD sky130_fd_pr__pfet_01v8 W=0.5 L=20 nf=1 ad=0.15 as=0.15 pd=1.58 ps=1.58 $ unit
XMPR58 NR5 NR5 VDD VDD sky130_fd_pr__pfet_01v8 W=0.5 L=20 nf=1 ad=0.15 as=0.15 pd=1.58 ps=1.58 $ unit
XMPR59 NR5 NR5 VDD VDD sky130_fd_pr__pfet_01v8 W=0.5 L=20 nf=1 ad=0.15 as=0.15 pd=1.58 ps=1.58 $ unit
XMPR510 NR5 NR5 VDD VDD sky130_fd_pr__pfet_01v8 W=0.5 L=20 nf=1 ad=0.15 as=0.15 pd=1.58 ps=1.58 $ unit
XMPR5C IPR NR5 VDD VDD sky130_fd_pr__pfet_01v8 W=0.5 L=20 nf=1 ad=0.15 as=0.15 pd=1.58 ps=1.58 $ 0.5 pA
XMNR6 IPR IPR VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=20 nf=1 ad=0.15 as=0.15 pd=1.58 ps=1.58 $ diode of one unit, each unit copy takes 0.5 pA

* Segment B lines
XINVN SEGB SEG_ON VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum logic
XINVP SEGB SEG_ON VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ minimum logic
XSNN VBNA SEG_ON VBNB VSS sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ passes a 0.6 V gate level, no DC current
XSNP VBNA SEGB VBNB VDD sky130_fd_pr__pfet_01v8_lvt W=0.42 L=0.35 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ passes a 0.6 V gate level, no DC current
XSNO VBNB SEGB VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ holds B's tails off
XSPN VBPA SEG_ON VBPB VSS sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ passes a mid-rail gate level, no DC current
XSPP VBPA SEGB VBPB VDD sky130_fd_pr__pfet_01v8_lvt W=0.42 L=0.35 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ passes a mid-rail gate level, no DC current
XSPO VBPB SEG_ON VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ holds B's sources off

.ends rdo_bias
