* Clocked window comparator
.subckt rdo_wcomp VDD VSS INP INN REFP REFN CLK EN OUT VBNC

* Input pairs, one per output and threshold
XMIP XL INP TP VSS sky130_fd_pr__nfet_01v8_lvt L=2 W=40 nf=1 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ large area for offset, wide for low Vgs at 0.58 V common mode
XMRP XR REFP TP VSS sky130_fd_pr__nfet_01v8_lvt L=2 W=40 nf=1 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ matched to XMIP
XMIN XR INN TN VSS sky130_fd_pr__nfet_01v8_lvt L=2 W=40 nf=1 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ matched to XMIP
XMRN XL REFN TN VSS sky130_fd_pr__nfet_01v8_lvt L=2 W=40 nf=1 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ matched to XMIP

* Tails, gated by EN
XMTP TP VBNC SP VSS sky130_fd_pr__nfet_01v8 L=2 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 1 uA mirror of the bias diode
XMTN TN VBNC SN VSS sky130_fd_pr__nfet_01v8 L=2 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 1 uA mirror of the bias diode
XMSP SP EN VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ enable switch, few mV drop
XMSN SN EN VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ enable switch, few mV drop

* Mirror load
XMLL XL XL VDD VDD sky130_fd_pr__pfet_01v8_lvt L=10 W=10 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ lvt for headroom at 1.5 V, long L keeps gm low against the pairs
XMLR XR XL VDD VDD sky130_fd_pr__pfet_01v8_lvt L=10 W=10 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ matched to XMLL

* Second stage
XMG Z XR VDD VDD sky130_fd_pr__pfet_01v8_lvt L=4 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ same current density as the load, so it balances at XR = XL
XMGS Z VBNC SZ VSS sky130_fd_pr__nfet_01v8 L=2 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 1 uA, equal to the load current
XMSZ SZ EN VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ enable switch

* Park the stages while disabled
XMPR XR EN VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum, holds the second stage off
XMPZ Z EN VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum, reads 0 while disabled

* Restore the decision to logic level
XMDN D Z VSS VSS sky130_fd_pr__nfet_01v8 L=0.5 W=0.42 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ long L limits crowbar current near the trip point
XMDP D Z VDD VDD sky130_fd_pr__pfet_01v8 L=0.5 W=0.84 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ long L limits crowbar current near the trip point

* Clock phases
XMC1N CKB CLK VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum logic
XMC1P CKB CLK VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ minimum logic, 2x for balance
XMC2N CKD CKB VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum logic
XMC2P CKD CKB VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ minimum logic, 2x for balance

* Master latch, transparent while CLK is low
XMT1N D CKB M1 VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum logic
XMT1P D CKD M1 VDD sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum logic
XMA1N M2 M1 VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum logic
XMA1P M2 M1 VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ minimum logic, 2x for balance
XMB1N M3 M2 VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum logic
XMB1P M3 M2 VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ minimum logic, 2x for balance
XMT2N M3 CKD M1 VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum logic
XMT2P M3 CKB M1 VDD sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum logic

* Slave latch, transparent while CLK is high
XMT3N M2 CKD S1 VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum logic
XMT3P M2 CKB S1 VDD sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum logic
XMA2N S2 S1 VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum logic
XMA2P S2 S1 VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ minimum logic, 2x for balance

* Gate the slave feedback with EN
* EN low holds S1 high and OUT low while CLK is low. An ungated loop can
* settle at mid-rail in .op and draw about 1.7 uA with the comparator off.
XMB2N S3 S2 S4 VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum logic
XMB2E S4 EN VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum logic
XMB2P S3 S2 VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum, the series nfets set the weaker edge
XMB2F S3 EN VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum, pulls S3 high while disabled
XMT4N S3 CKB S1 VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum logic
XMT4P S3 CKD S1 VDD sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum logic

* Output driver, kept off the latch loop
XMON OUT S1 VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.84 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ drives the sequencer's input buffer
XMOP OUT S1 VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=1.68 nf=1 ad=0.49 as=0.49 pd=3.94 ps=3.94 $ drives the sequencer's input buffer

.ends rdo_wcomp
