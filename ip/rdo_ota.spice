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
XM1 FOLDN INP TAIL VSS sky130_fd_pr__nfet_01v8_lvt W=16 L=1 nf=4 ad=2.9 as=2.9 pd=21.45 ps=21.45 $ 16 um2 a side for flicker noise, weak inversion for gm/Id
XM2 FOLDP INN TAIL VSS sky130_fd_pr__nfet_01v8_lvt W=16 L=1 nf=4 ad=2.9 as=2.9 pd=21.45 ps=21.45 $ 16 um2 a side for flicker noise, weak inversion for gm/Id
XM3 TAIL VBN VSS VSS sky130_fd_pr__nfet_01v8 W=24 L=2 nf=12 ad=3.77 as=3.77 pd=29.77 ps=29.77 $ 12 uA, 12 unit fingers

* Folded branches
XM4 FOLDN VBP VDD VDD sky130_fd_pr__pfet_01v8_lvt W=18 L=2 nf=6 ad=3.04 as=3.04 pd=23.03 ps=23.03 $ 12 uA, six fingers of the bias diode, strong inversion for low gm
XM5 FOLDP VBP VDD VDD sky130_fd_pr__pfet_01v8_lvt W=18 L=2 nf=6 ad=3.04 as=3.04 pd=23.03 ps=23.03 $ 12 uA, six fingers of the bias diode, strong inversion for low gm
XM6 OUTN VCP FOLDN VDD sky130_fd_pr__pfet_01v8_lvt W=8 L=1 nf=2 ad=1.74 as=1.74 pd=12.87 ps=12.87 $ lvt for headroom at 1.5 V
XM7 OUTP VCP FOLDP VDD sky130_fd_pr__pfet_01v8_lvt W=8 L=1 nf=2 ad=1.74 as=1.74 pd=12.87 ps=12.87 $ lvt for headroom at 1.5 V
XM8 OUTN VCN SINKN VSS sky130_fd_pr__nfet_01v8 W=4 L=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ small Vdsat cascode
XM9 OUTP VCN SINKP VSS sky130_fd_pr__nfet_01v8 W=4 L=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ small Vdsat cascode
XM10 SINKN CMC VSS VSS sky130_fd_pr__nfet_01v8 W=8 L=4 nf=4 ad=1.45 as=1.45 pd=11.45 ps=11.45 $ 3.7 uA nominal, 3.7 times the CMC diode
XM11 SINKP CMC VSS VSS sky130_fd_pr__nfet_01v8 W=8 L=4 nf=4 ad=1.45 as=1.45 pd=11.45 ps=11.45 $ 3.7 uA nominal, 3.7 times the CMC diode

.ends rdo_ota
