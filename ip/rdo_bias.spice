* Bias distribution
.subckt rdo_bias VDD VSS IREF SEG_ON PRB PRR VBNC VBNA VBNB VBPA VBPB VCASP VCASN IPRN IPRP VBST PRRE RAMP_END

* Master diode
XMN0 IREF IREF VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ unit cell of every n mirror, 1 uA

* P line, 1 uA
* Standard pfets need 1.2 V of gate drive, so every analog pfet is lvt.
XMN1 VBPA IREF VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ unit copy
XMP1 XP1 VBPA VDD VDD sky130_fd_pr__pfet_01v8_lvt W=6 L=4 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ one finger of a W=72 L=4 folding source, 1 uA saves a unit of low-mode current
XMP1C VBPA VCASP XP1 VDD sky130_fd_pr__pfet_01v8_lvt W=8 L=3 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ near the OTA cascode density, so the diode sees a folding node's drain voltage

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
* Every stage below 25 nA divides by 8 with identical W=0.5 L=20 standard-VT units, the narrowest that model at every corner, because
* subthreshold mirrors of unequal geometry are off by up to 25 times.
XMN7 IPRP IREF VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=20 nf=1 ad=0.15 as=0.15 pd=1.58 ps=1.58 $ 25 nA, strong-inversion ratio to the unit
XMPR11 IPRP IPRP VDD VDD sky130_fd_pr__pfet_01v8 W=0.5 L=20 nf=1 ad=0.15 as=0.15 pd=1.58 ps=1.58 $ diode of 8 units
XMPR12 IPRP IPRP VDD VDD sky130_fd_pr__pfet_01v8 W=0.5 L=20 nf=1 ad=0.15 as=0.15 pd=1.58 ps=1.58 $ unit
XMPR13 IPRP IPRP VDD VDD sky130_fd_pr__pfet_01v8 W=0.5 L=20 nf=1 ad=0.15 as=0.15 pd=1.58 ps=1.58 $ unit
XMPR14 IPRP IPRP VDD VDD sky130_fd_pr__pfet_01v8 W=0.5 L=20 nf=1 ad=0.15 as=0.15 pd=1.58 ps=1.58 $ unit
XMPR15 IPRP IPRP VDD VDD sky130_fd_pr__pfet_01v8 W=0.5 L=20 nf=1 ad=0.15 as=0.15 pd=1.58 ps=1.58 $ unit
XMPR16 IPRP IPRP VDD VDD sky130_fd_pr__pfet_01v8 W=0.5 L=20 nf=1 ad=0.15 as=0.15 pd=1.58 ps=1.58 $ unit
XMPR17 IPRP IPRP VDD VDD sky130_fd_pr__pfet_01v8 W=0.5 L=20 nf=1 ad=0.15 as=0.15 pd=1.58 ps=1.58 $ unit
XMPR18 IPRP IPRP VDD VDD sky130_fd_pr__pfet_01v8 W=0.5 L=20 nf=1 ad=0.15 as=0.15 pd=1.58 ps=1.58 $ unit
XMPR1C NR2 IPRP VDD VDD sky130_fd_pr__pfet_01v8 W=0.5 L=20 nf=1 ad=0.15 as=0.15 pd=1.58 ps=1.58 $ 2.6 nA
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
XMPR3C IPRN NR3 VDD VDD sky130_fd_pr__pfet_01v8 W=0.5 L=20 nf=1 ad=0.15 as=0.15 pd=1.58 ps=1.58 $ 41 pA
XMNR41 IPRN IPRN VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=20 nf=1 ad=0.15 as=0.15 pd=1.58 ps=1.58 $ one-unit diode, each unit copy takes 41 pA

* Pseudo-resistor boost ramp
* PRB charges the ramp capacitor to the diode's level at 6 nA. When PRB falls, the
* diode discharges it, so its current falls as C n Vt / t and the boost copies in
* rdo_amp carry 48 times that.
XRPI PRBB PRB VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ minimum logic
XRNI PRBB PRB VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum logic
XRPC RPRE IPRP VDD VDD sky130_fd_pr__pfet_01v8 W=0.5 L=20 nf=1 ad=0.15 as=0.15 pd=1.58 ps=1.58 $ 6 nA charge, two units of the 3 nA line
XRPD RPRE IPRP VDD VDD sky130_fd_pr__pfet_01v8 W=0.5 L=20 nf=1 ad=0.15 as=0.15 pd=1.58 ps=1.58 $ unit
XRPS VBST PRBB RPRE VDD sky130_fd_pr__pfet_01v8 W=0.42 L=2 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ charge switch, long so its leakage at 70 C stays below the ramp current
XRD VBST VBST VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=2 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ ramp diode, one finger of the boost copies
XRC VBST VSS sky130_fd_pr__cap_mim_m3_1 W=35 L=35 $ 2.45 pF, slows the sweep enough at fast 0 C for a tone at any phase
XRCT VBST PRREB VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=2 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ cut, long for the same reason

* Ramp end
* Eight diode copies against one 41 pA unit end the ramp when the diode current falls
* below 5 pA. The boost is then the same multiple of I1 at every corner, whatever
* the time, so the offset that the cut leaves does not depend on the corner.
XRDC RDET VBST VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=2 nf=8 ad=0.65 as=0.65 pd=7.1 ps=7.1 $ eight fingers of the ramp diode
XRDR RDET NR3 VDD VDD sky130_fd_pr__pfet_01v8 W=0.5 L=20 nf=1 ad=0.15 as=0.15 pd=1.58 ps=1.58 $ 41 pA, one unit of the NR3 line
XRE1P RDETB RDET VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ minimum logic
XRE1N RDETB RDET VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum logic
XRE2P RAMP_END RDETB VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ minimum logic
XRE2N RAMP_END RDETB VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum logic

* Ramp enable
* PRRE = PRB or (PRR and not RAMP_END). PRB overrides the detector, which reads the
* empty capacitor as an ended ramp until the charge has risen.
XRG1P RGX PRR VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ minimum logic
XRG2P RGX RDETB VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ minimum logic
XRG1N RGX PRR RGM VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum logic
XRG2N RGM RDETB VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum logic
XRG3P PRRE RGX VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ minimum logic
XRG4P PRRE PRBB VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ minimum logic
XRG3N PRRE RGX RGN VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum logic
XRG4N RGN PRBB VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum logic
XRG5P PRREB PRRE VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ minimum logic
XRG5N PRREB PRRE VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum logic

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
