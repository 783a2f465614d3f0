* Folded-cascode OTA segment

.subckt rdo_ota VDD VSS INP INN OUTP OUTN CMC VBN VBP VCASP VCASN CON

* Complement of CON
XI1 CONB CON VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum logic inverter
XI2 CONB CON VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum logic inverter

* Cascode gate switches
* The cascode gates sit near mid-rail at 1.5 V, so the pass gates are lvt.
XS1 VCP CON VCASP VSS sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum pass gate, carries no DC current
XS2 VCP CONB VCASP VDD sky130_fd_pr__pfet_01v8_lvt W=0.42 L=0.35 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum pass gate, carries no DC current
XS3 VCP CON VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ pulls the p cascodes off
XS4 VCN CON VCASN VSS sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum pass gate, carries no DC current
XS5 VCN CONB VCASN VDD sky130_fd_pr__pfet_01v8_lvt W=0.42 L=0.35 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum pass gate, carries no DC current
XS6 VCN CONB VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ pulls the n cascodes off

* Input pair and tail
XM1 FOLDN INP TAIL VSS sky130_fd_pr__nfet_01v8_lvt W=20 L=1 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ 20 um2 for flicker noise, weak inversion for gm/Id
XM2 FOLDP INN TAIL VSS sky130_fd_pr__nfet_01v8_lvt W=20 L=1 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ 20 um2 for flicker noise, weak inversion for gm/Id
XM3 TAIL VBN VSS VSS sky130_fd_pr__nfet_01v8 W=24 L=2 nf=1 ad=6.96 as=6.96 pd=48.58 ps=48.58 $ 12 uA, 12 times the W=2 L=2 master

* Folded branches
XM4 FOLDN VBP VDD VDD sky130_fd_pr__pfet_01v8 W=32 L=4 nf=1 ad=9.28 as=9.28 pd=64.58 ps=64.58 $ 12 uA, long L and low gm/Id for noise
XM5 FOLDP VBP VDD VDD sky130_fd_pr__pfet_01v8 W=32 L=4 nf=1 ad=9.28 as=9.28 pd=64.58 ps=64.58 $ 12 uA, long L and low gm/Id for noise
XM6 OUTN VCP FOLDN VDD sky130_fd_pr__pfet_01v8_lvt W=8 L=0.5 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ lvt for headroom at 1.5 V
XM7 OUTP VCP FOLDP VDD sky130_fd_pr__pfet_01v8_lvt W=8 L=0.5 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ lvt for headroom at 1.5 V
XM8 OUTN VCN SINKN VSS sky130_fd_pr__nfet_01v8 W=4 L=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ small Vdsat cascode
XM9 OUTP VCN SINKP VSS sky130_fd_pr__nfet_01v8 W=4 L=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ small Vdsat cascode
XM10 SINKN CMC VSS VSS sky130_fd_pr__nfet_01v8 W=3 L=3 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ 6 uA, long L and low gm/Id for noise
XM11 SINKP CMC VSS VSS sky130_fd_pr__nfet_01v8 W=3 L=3 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ 6 uA, long L and low gm/Id for noise

.ends rdo_ota
