# Removal miss on RST_N after the clock tree

## Failure

The first pass of the OpenROAD flow on rdo_seq reached the repair after clock tree synthesis with hold-type misses on 8 endpoints. The worst was the removal check of RST_N at the first reset synchroniser stage (`reset_meta`), at -1.24 ns, with -3.35 ns in total.

## Cause

The constraints give the data inputs, RST_N among them, a minimum input delay of 0.5 ns against the clock at the port. Once the tree is built, the registers see CLK about 1 ns later at the slow corner, so a reset edge that arrives with the minimum delay falls inside the removal window of the flip-flop.

## Fix

The flow skips its stock repair after the tree and runs its own instead (SKIP_CTS_REPAIR_TIMING and POST_CTS_TCL in `flow/config.mk`). That step reads the constraints again with the propagated clock and repairs setup and hold at the slow and fast corners together, with a hold margin of 0.1 ns. It inserted 7 hold buffers on the input paths. On the routed design, OpenSTA then gives a worst hold slack of 0.37 ns at the slow corner and 0.13 ns at the fast corner, with the 5 % derate applied.
