* Stand-in for rdo_wcomp with its inputs swapped
* Deliberate test circuit for the wcomp bench, never part of the product.
.subckt rdo_wcomp VDD VSS INP INN REFP REFN CLK EN OUT VBNC
bout out 0 v = v(vdd) / 2 * (1 + tanh(2000 * ((v(inn) - v(refn)) - (v(inp) - v(refp)))))
.ends rdo_wcomp
