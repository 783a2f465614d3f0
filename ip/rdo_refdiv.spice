* Tapped reference string
.subckt rdo_refdiv VREF VSS REF_SWAP VSTP VSTN VTLP VTLN VTHP VTHN VCM VDD

* Top, VREF to the upper +1 dB tap
XRT1 VREF NT1 VSS sky130_fd_pr__res_high_po W=2.85 L=34.88 $ string unit, same W and near the same L so heads track
XRT2 NT1 NT2 VSS sky130_fd_pr__res_high_po W=2.85 L=34.88 $ string unit, same W and near the same L so heads track
XRT3 NT2 NT3 VSS sky130_fd_pr__res_high_po W=2.85 L=34.88 $ string unit, same W and near the same L so heads track
XRT4 NT3 NT4 VSS sky130_fd_pr__res_high_po W=2.85 L=34.88 $ string unit, same W and near the same L so heads track
XRT5 NT4 NT5 VSS sky130_fd_pr__res_high_po W=2.85 L=34.88 $ string unit, same W and near the same L so heads track
XRT6 NT5 NT6 VSS sky130_fd_pr__res_high_po W=2.85 L=34.88 $ string unit, same W and near the same L so heads track
XRT7 NT6 NT7 VSS sky130_fd_pr__res_high_po W=2.85 L=34.88 $ string unit, same W and near the same L so heads track
XRT8 NT7 TAPHP VSS sky130_fd_pr__res_high_po W=2.85 L=34.88 $ string unit, same W and near the same L so heads track

* Upper taps
XRS3P TAPHP VSTP VSS sky130_fd_pr__res_high_po W=2.85 L=38.91 $ +1 dB tap against the step
XRS2P VSTP TAPLP VSS sky130_fd_pr__res_high_po W=2.85 L=34.55 $ -1 dB tap against the step
XRUP1 TAPLP NUP1 VSS sky130_fd_pr__res_high_po W=2.85 L=35.42 $ string unit, same W and near the same L so heads track
XRUP2 NUP1 NUP2 VSS sky130_fd_pr__res_high_po W=2.85 L=35.42 $ string unit, same W and near the same L so heads track
XRUP3 NUP2 NUP3 VSS sky130_fd_pr__res_high_po W=2.85 L=35.42 $ string unit, same W and near the same L so heads track
XRUP4 NUP3 NUP4 VSS sky130_fd_pr__res_high_po W=2.85 L=35.42 $ string unit, same W and near the same L so heads track
XRUP5 NUP4 NUP5 VSS sky130_fd_pr__res_high_po W=2.85 L=35.42 $ string unit, same W and near the same L so heads track
XRUP6 NUP5 NUP6 VSS sky130_fd_pr__res_high_po W=2.85 L=35.42 $ string unit, same W and near the same L so heads track
XRUP7 NUP6 NUP7 VSS sky130_fd_pr__res_high_po W=2.85 L=35.42 $ string unit, same W and near the same L so heads track
XRUP8 NUP7 VCM VSS sky130_fd_pr__res_high_po W=2.85 L=35.42 $ string unit, same W and near the same L so heads track

* Lower taps
XRDN1 VCM NDN1 VSS sky130_fd_pr__res_high_po W=2.85 L=35.42 $ string unit, same W and near the same L so heads track
XRDN2 NDN1 NDN2 VSS sky130_fd_pr__res_high_po W=2.85 L=35.42 $ string unit, same W and near the same L so heads track
XRDN3 NDN2 NDN3 VSS sky130_fd_pr__res_high_po W=2.85 L=35.42 $ string unit, same W and near the same L so heads track
XRDN4 NDN3 NDN4 VSS sky130_fd_pr__res_high_po W=2.85 L=35.42 $ string unit, same W and near the same L so heads track
XRDN5 NDN4 NDN5 VSS sky130_fd_pr__res_high_po W=2.85 L=35.42 $ string unit, same W and near the same L so heads track
XRDN6 NDN5 NDN6 VSS sky130_fd_pr__res_high_po W=2.85 L=35.42 $ string unit, same W and near the same L so heads track
XRDN7 NDN6 NDN7 VSS sky130_fd_pr__res_high_po W=2.85 L=35.42 $ string unit, same W and near the same L so heads track
XRDN8 NDN7 TAPLN VSS sky130_fd_pr__res_high_po W=2.85 L=35.42 $ string unit, same W and near the same L so heads track
XRS2N TAPLN VSTN VSS sky130_fd_pr__res_high_po W=2.85 L=34.55 $ -1 dB tap against the step
XRS3N VSTN TAPHN VSS sky130_fd_pr__res_high_po W=2.85 L=38.91 $ +1 dB tap against the step

* Bottom, lower +1 dB tap to VSS
XRB1 TAPHN NB1 VSS sky130_fd_pr__res_high_po W=2.85 L=35.19 $ string unit, same W and near the same L so heads track
XRB2 NB1 NB2 VSS sky130_fd_pr__res_high_po W=2.85 L=35.19 $ string unit, same W and near the same L so heads track
XRB3 NB2 NB3 VSS sky130_fd_pr__res_high_po W=2.85 L=35.19 $ string unit, same W and near the same L so heads track
XRB4 NB3 NB4 VSS sky130_fd_pr__res_high_po W=2.85 L=35.19 $ string unit, same W and near the same L so heads track
XRB5 NB4 NB5 VSS sky130_fd_pr__res_high_po W=2.85 L=35.19 $ string unit, same W and near the same L so heads track
XRB6 NB5 NB6 VSS sky130_fd_pr__res_high_po W=2.85 L=35.19 $ string unit, same W and near the same L so heads track
XRB7 NB6 NB7 VSS sky130_fd_pr__res_high_po W=2.85 L=35.19 $ string unit, same W and near the same L so heads track
XRB8 NB7 NB8 VSS sky130_fd_pr__res_high_po W=2.85 L=35.19 $ string unit, same W and near the same L so heads track
XRB9 NB8 NB9 VSS sky130_fd_pr__res_high_po W=2.85 L=35.19 $ string unit, same W and near the same L so heads track
XRB10 NB9 NB10 VSS sky130_fd_pr__res_high_po W=2.85 L=35.19 $ string unit, same W and near the same L so heads track
XRB11 NB10 NB11 VSS sky130_fd_pr__res_high_po W=2.85 L=35.19 $ string unit, same W and near the same L so heads track
XRB12 NB11 NB12 VSS sky130_fd_pr__res_high_po W=2.85 L=35.19 $ string unit, same W and near the same L so heads track
XRB13 NB12 NB13 VSS sky130_fd_pr__res_high_po W=2.85 L=35.19 $ string unit, same W and near the same L so heads track
XRB14 NB13 NB14 VSS sky130_fd_pr__res_high_po W=2.85 L=35.19 $ string unit, same W and near the same L so heads track
XRB15 NB14 NB15 VSS sky130_fd_pr__res_high_po W=2.85 L=35.19 $ string unit, same W and near the same L so heads track
XRB16 NB15 NB16 VSS sky130_fd_pr__res_high_po W=2.85 L=35.19 $ string unit, same W and near the same L so heads track
XRB17 NB16 NB17 VSS sky130_fd_pr__res_high_po W=2.85 L=35.19 $ string unit, same W and near the same L so heads track
XRB18 NB17 NB18 VSS sky130_fd_pr__res_high_po W=2.85 L=35.19 $ string unit, same W and near the same L so heads track
XRB19 NB18 NB19 VSS sky130_fd_pr__res_high_po W=2.85 L=35.19 $ string unit, same W and near the same L so heads track
XRB20 NB19 NB20 VSS sky130_fd_pr__res_high_po W=2.85 L=35.19 $ string unit, same W and near the same L so heads track
XRB21 NB20 NB21 VSS sky130_fd_pr__res_high_po W=2.85 L=35.19 $ string unit, same W and near the same L so heads track
XRB22 NB21 NB22 VSS sky130_fd_pr__res_high_po W=2.85 L=35.19 $ string unit, same W and near the same L so heads track
XRB23 NB22 NB23 VSS sky130_fd_pr__res_high_po W=2.85 L=35.19 $ string unit, same W and near the same L so heads track
XRB24 NB23 NB24 VSS sky130_fd_pr__res_high_po W=2.85 L=35.19 $ string unit, same W and near the same L so heads track
XRB25 NB24 NB25 VSS sky130_fd_pr__res_high_po W=2.85 L=35.19 $ string unit, same W and near the same L so heads track
XRB26 NB25 VSS VSS sky130_fd_pr__res_high_po W=2.85 L=35.19 $ string unit, same W and near the same L so heads track

* Swap phases
XMIAN SWB REF_SWAP VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum logic
XMIAP SWB REF_SWAP VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ minimum logic, 2x for balance
XMIBN SW SWB VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum logic
XMIBP SW SWB VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ minimum logic, 2x for balance

* Straight threshold paths, on while REF_SWAP is low
XMLPN TAPLP SWB VTLP VSS sky130_fd_pr__nfet_01v8_lvt L=0.5 W=0.42 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ lvt passes mid-rail at 1.5 V, L=0.5 cuts leakage from the other tap
XMLPP TAPLP SW VTLP VDD sky130_fd_pr__pfet_01v8_lvt L=0.5 W=0.42 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ lvt passes mid-rail at 1.5 V
XMLNN TAPLN SWB VTLN VSS sky130_fd_pr__nfet_01v8_lvt L=0.5 W=0.42 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ lvt passes mid-rail at 1.5 V, L=0.5 cuts leakage from the other tap
XMLNP TAPLN SW VTLN VDD sky130_fd_pr__pfet_01v8_lvt L=0.5 W=0.42 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ lvt passes mid-rail at 1.5 V
XMHPN TAPHP SWB VTHP VSS sky130_fd_pr__nfet_01v8_lvt L=0.5 W=0.42 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ lvt passes mid-rail at 1.5 V, L=0.5 cuts leakage from the other tap
XMHPP TAPHP SW VTHP VDD sky130_fd_pr__pfet_01v8_lvt L=0.5 W=0.42 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ lvt passes mid-rail at 1.5 V
XMHNN TAPHN SWB VTHN VSS sky130_fd_pr__nfet_01v8_lvt L=0.5 W=0.42 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ lvt passes mid-rail at 1.5 V, L=0.5 cuts leakage from the other tap
XMHNP TAPHN SW VTHN VDD sky130_fd_pr__pfet_01v8_lvt L=0.5 W=0.42 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ lvt passes mid-rail at 1.5 V

* Crossed threshold paths, on while REF_SWAP is high
XMLPXN TAPLN SW VTLP VSS sky130_fd_pr__nfet_01v8_lvt L=0.5 W=0.42 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ lvt passes mid-rail at 1.5 V, L=0.5 cuts leakage from the other tap
XMLPXP TAPLN SWB VTLP VDD sky130_fd_pr__pfet_01v8_lvt L=0.5 W=0.42 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ lvt passes mid-rail at 1.5 V
XMLNXN TAPLP SW VTLN VSS sky130_fd_pr__nfet_01v8_lvt L=0.5 W=0.42 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ lvt passes mid-rail at 1.5 V, L=0.5 cuts leakage from the other tap
XMLNXP TAPLP SWB VTLN VDD sky130_fd_pr__pfet_01v8_lvt L=0.5 W=0.42 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ lvt passes mid-rail at 1.5 V
XMHPXN TAPHN SW VTHP VSS sky130_fd_pr__nfet_01v8_lvt L=0.5 W=0.42 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ lvt passes mid-rail at 1.5 V, L=0.5 cuts leakage from the other tap
XMHPXP TAPHN SWB VTHP VDD sky130_fd_pr__pfet_01v8_lvt L=0.5 W=0.42 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ lvt passes mid-rail at 1.5 V
XMHNXN TAPHP SW VTHN VSS sky130_fd_pr__nfet_01v8_lvt L=0.5 W=0.42 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ lvt passes mid-rail at 1.5 V, L=0.5 cuts leakage from the other tap
XMHNXP TAPHP SWB VTHN VDD sky130_fd_pr__pfet_01v8_lvt L=0.5 W=0.42 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ lvt passes mid-rail at 1.5 V

.ends rdo_refdiv
