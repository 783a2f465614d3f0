* Stand-in for rdo_wcomp with a known offset
* Deliberate test circuit for the wcomp bench, never part of the product. It is
* an ideal comparator, unclocked, whose trip is moved by 12m at its inputs.
.subckt rdo_wcomp VDD VSS INP INN REFP REFN CLK EN OUT VBNC
bout out 0 v = v(vdd) / 2 * (1 + tanh(2000 * ((v(inp) - v(refp)) - (v(inn) - v(refn)) - 12m)))
.ends rdo_wcomp
