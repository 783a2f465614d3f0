* Common-mode feedback

.subckt rdo_cmfb VDD VSS OUTP OUTN VCM CMC VBN VBP

* Difference pairs
XM1 SENSE OUTP TAIL1 VSS sky130_fd_pr__nfet_01v8_lvt W=2 L=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ long L lowers gm and widens the linear range
XM2 REF VCM TAIL1 VSS sky130_fd_pr__nfet_01v8_lvt W=2 L=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ long L lowers gm and widens the linear range
XM3 SENSE OUTN TAIL2 VSS sky130_fd_pr__nfet_01v8_lvt W=2 L=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ long L lowers gm and widens the linear range
XM4 REF VCM TAIL2 VSS sky130_fd_pr__nfet_01v8_lvt W=2 L=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ long L lowers gm and widens the linear range
XM5 TAIL1 VBN VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 1 uA, copy of the master
XM6 TAIL2 VBN VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 1 uA, copy of the master

* Loads
XM7 SENSE SENSE VDD VDD sky130_fd_pr__pfet_01v8_lvt W=2 L=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ lvt keeps the pairs' drains high at 1.5 V
XM8 REF REF VDD VDD sky130_fd_pr__pfet_01v8_lvt W=2 L=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ lvt keeps the pairs' drains high at 1.5 V
XM9 CMC SENSE VDD VDD sky130_fd_pr__pfet_01v8_lvt W=2 L=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 1:1 copy of the sense current

* Sink control
* A fixed current shares the CMC diode with the sense current, to avoid a loop gain that the CMC pole can't follow.
XM10 CMC VBP VDD VDD sky130_fd_pr__pfet_01v8 W=4 L=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 1.5 uA fixed part
XM11 CMC CMC VSS VSS sky130_fd_pr__nfet_01v8 W=1.25 L=3 nf=1 ad=0.36 as=0.36 pd=3.08 ps=3.08 $ 2.5 uA, 1:2.4 to each W=3 L=3 sink

.ends rdo_cmfb
