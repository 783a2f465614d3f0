* Test-charge injector
.subckt rdo_inj VDD VSS INP INN VSTP VSTN INJ_P INJ_N

* Injection capacitors
XCP INP BP sky130_fd_pr__cap_mim_m3_1 W=4.85 L=4.85 $ 50 fF, top plate on the quiet input node
XCN INN BN sky130_fd_pr__cap_mim_m3_1 W=4.85 L=4.85 $ 50 fF, top plate on the quiet input node

* P-side select phases
XMPAN PB INJ_P VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum logic
XMPAP PB INJ_P VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ minimum logic, 2x for balance
XMPBN PD PB VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum logic
XMPBP PD PB VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ minimum logic, 2x for balance

* N-side select phases
XMNAN NB INJ_N VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum logic
XMNAP NB INJ_N VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ minimum logic, 2x for balance
XMNBN ND NB VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum logic
XMNBP ND NB VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ minimum logic, 2x for balance

* P-side bottom plate switches
XMPHN VSTP PD BP VSS sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.42 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ lvt passes mid-rail at 1.5 V, minimum for small injection
XMPHP VSTP PB BP VDD sky130_fd_pr__pfet_01v8_lvt L=0.35 W=0.42 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ lvt passes mid-rail at 1.5 V, minimum for small injection
XMPLN VSTN PB BP VSS sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.42 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ lvt passes mid-rail at 1.5 V, minimum for small injection
XMPLP VSTN PD BP VDD sky130_fd_pr__pfet_01v8_lvt L=0.35 W=0.42 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ lvt passes mid-rail at 1.5 V, minimum for small injection

* N-side bottom plate switches
XMNHN VSTP ND BN VSS sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.42 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ lvt passes mid-rail at 1.5 V, minimum for small injection
XMNHP VSTP NB BN VDD sky130_fd_pr__pfet_01v8_lvt L=0.35 W=0.42 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ lvt passes mid-rail at 1.5 V, minimum for small injection
XMNLN VSTN NB BN VSS sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.42 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ lvt passes mid-rail at 1.5 V, minimum for small injection
XMNLP VSTN ND BN VDD sky130_fd_pr__pfet_01v8_lvt L=0.35 W=0.42 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ lvt passes mid-rail at 1.5 V, minimum for small injection

.ends rdo_inj
