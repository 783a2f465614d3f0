* Stand-in for rdo_refdiv with a window from -1 dB to +4 dB
* Deliberate test circuit for the stwindow bench, never part of the product. Ideal
* taps from VREF set VCM to 2/3 of VREF and VSTP and VSTN to VCM +/- VREF/6, so the
* injected step is VREF/3 (400 mV at VREF 1.2 V). The low thresholds lie 1 dB
* below that step and the high thresholds 4 dB above it, where the product's
* lie 1 dB either side. REF_SWAP exchanges the P and N thresholds as in the string.
* It is run with the ideal amplifier of stwindow_standin_ideal.spice, whose step
* equals the injected one. A step moved 3 dB up then stays inside the window and one
* moved 3 dB down leaves it, so catch_high must read 0 and catch_low 1.
.subckt rdo_refdiv VREF VSS REF_SWAP VSTP VSTN VTLP VTLN VTHP VTHN VCM VDD
bcm vcm vss v = v(vref, vss) * 2 / 3
bstp vstp vss v = v(vref, vss) * 5 / 6
bstn vstn vss v = v(vref, vss) / 2
bsign sign 0 v = -tanh(20 * (v(ref_swap, vss) - v(vdd, vss) / 2))
btlp vtlp vss v = v(vref, vss) * (2 / 3 + v(sign) * 0.891251 / 6)
btln vtln vss v = v(vref, vss) * (2 / 3 - v(sign) * 0.891251 / 6)
bthp vthp vss v = v(vref, vss) * (2 / 3 + v(sign) * 1.584893 / 6)
bthn vthn vss v = v(vref, vss) * (2 / 3 - v(sign) * 1.584893 / 6)
.ends rdo_refdiv
