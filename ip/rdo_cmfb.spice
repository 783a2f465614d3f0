* Common-mode feedback
.subckt rdo_cmfb VDD VSS OUTP OUTN VCM CMC VBN

* Difference pairs
XM1 SENSE OUTP TAIL1 VSS sky130_fd_pr__nfet_01v8_lvt W=4 L=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ weak inversion, gm for a small CM error
XM2 REF VCM TAIL1 VSS sky130_fd_pr__nfet_01v8_lvt W=4 L=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ weak inversion, gm for a small CM error
XM3 SENSE OUTN TAIL2 VSS sky130_fd_pr__nfet_01v8_lvt W=4 L=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ weak inversion, gm for a small CM error
XM4 REF VCM TAIL2 VSS sky130_fd_pr__nfet_01v8_lvt W=4 L=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ weak inversion, gm for a small CM error
XM5 TAIL1 VBN VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 1 uA unit
XM6 TAIL2 VBN VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 1 uA unit

* Loads
XM7 SENSE SENSE VDD VDD sky130_fd_pr__pfet_01v8_lvt W=2 L=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ lvt keeps the pairs' drains high at 1.5 V
XM8 REF REF VDD VDD sky130_fd_pr__pfet_01v8_lvt W=2 L=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ lvt keeps the pairs' drains high at 1.5 V
XM9 CMC SENSE VDD VDD sky130_fd_pr__pfet_01v8_lvt W=2 L=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 1:1 copy of the sense current

* Sink control
* The sense copy alone sets the sinks, from zero to twice their 3.7 uA nominal, so
* mirror errors between tails and folding sources cost little CM error.
XM11 CMC CMC VSS VSS sky130_fd_pr__nfet_01v8 W=2.16 L=4 nf=1 ad=0.63 as=0.63 pd=5.16 ps=5.16 $ 1 uA, 1/3.7 of a sink, the branch current left at typical

.ends rdo_cmfb
