* Folded-cascode OTA segment
.subckt rdo_ota VDD VSS INP INN OUTP OUTN CMC VBN VBP VCASP VCASN CON

* CON complement
XI1 CONB CON VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ minimum logic
XI2 CONB CON VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum logic

* Cascode gate switches
* The cascode gates sit near mid-rail at 1.5 V, so the pass gates are lvt.
XS1 VCP CON VCASP VSS sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ carries no DC current
XS2 VCP CONB VCASP VDD sky130_fd_pr__pfet_01v8_lvt W=0.42 L=0.35 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ carries no DC current
XS3 VCP CON VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ pulls the p cascodes off
XS4 VCN CON VCASN VSS sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ carries no DC current
XS5 VCN CONB VCASN VDD sky130_fd_pr__pfet_01v8_lvt W=0.42 L=0.35 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ carries no DC current
XS6 VCN CONB VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ pulls the n cascodes off

* Input pair and tail
XM1 FOLDN INP TAIL VSS sky130_fd_pr__nfet_01v8_lvt W=24 L=1.5 nf=4 ad=4.35 as=4.35 pd=31.45 ps=31.45 $ 36 um2 for flicker noise, weak inversion for gm/Id, L=1.5 for drain resistance
XM2 FOLDP INN TAIL VSS sky130_fd_pr__nfet_01v8_lvt W=24 L=1.5 nf=4 ad=4.35 as=4.35 pd=31.45 ps=31.45 $ 36 um2 for flicker noise, weak inversion for gm/Id, L=1.5 for drain resistance
XM3 TAIL VBN VSS VSS sky130_fd_pr__nfet_01v8 W=24 L=2 nf=12 ad=3.77 as=3.77 pd=29.77 ps=29.77 $ 12 uA, 12 unit fingers

* Folded branches
XM4 FOLDN VBP VDD VDD sky130_fd_pr__pfet_01v8_lvt W=72 L=4 nf=12 ad=11.31 as=11.31 pd=81.77 ps=81.77 $ 12 uA, six times the bias diode, 0.14 V saturation, L=4 for drain resistance
XM5 FOLDP VBP VDD VDD sky130_fd_pr__pfet_01v8_lvt W=72 L=4 nf=12 ad=11.31 as=11.31 pd=81.77 ps=81.77 $ 12 uA, six times the bias diode, 0.14 V saturation, L=4 for drain resistance
XM6 OUTN VCP FOLDN VDD sky130_fd_pr__pfet_01v8_lvt W=48 L=3 nf=4 ad=8.7 as=8.7 pd=61.45 ps=61.45 $ lvt, weak inversion for headroom at 1.5 V, L=3 for gain
XM7 OUTP VCP FOLDP VDD sky130_fd_pr__pfet_01v8_lvt W=48 L=3 nf=4 ad=8.7 as=8.7 pd=61.45 ps=61.45 $ lvt, weak inversion for headroom at 1.5 V, L=3 for gain
XM8 OUTN VCN SINKN VSS sky130_fd_pr__nfet_01v8 W=8 L=2 nf=2 ad=1.74 as=1.74 pd=12.87 ps=12.87 $ small Vdsat, L=2 for gain
XM9 OUTP VCN SINKP VSS sky130_fd_pr__nfet_01v8 W=8 L=2 nf=2 ad=1.74 as=1.74 pd=12.87 ps=12.87 $ small Vdsat, L=2 for gain
XM10 SINKN CMC SRN VSS sky130_fd_pr__nfet_01v8 W=4 L=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 6 uA, 1.5 times the CMC diode; 8 um2 keeps the CMC pole above 10 MHz
XR10 SRN VSS VSS sky130_fd_pr__res_high_po W=0.35 L=30 $ 32 kohm, 0.19 V, sets the ratio to the CMC diode and cuts the sink's flicker noise
XM11 SINKP CMC SRP VSS sky130_fd_pr__nfet_01v8 W=4 L=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 6 uA, 1.5 times the CMC diode; 8 um2 keeps the CMC pole above 10 MHz
XR11 SRP VSS VSS sky130_fd_pr__res_high_po W=0.35 L=30 $ 32 kohm, 0.19 V, sets the ratio to the CMC diode and cuts the sink's flicker noise

.ends rdo_ota
