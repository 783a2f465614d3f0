# Model path read in lower case

## Failure

A scratch copy of the top level in a folder whose name held a capital letter loaded no sequencer. ngspice reported that it could not open the lower-case form of the `.vvp` path, warned of mismatched port counts and ran on with the logic dead.

## Cause

ngspice lowers the case of the netlist, including the quoted `sim_args` of the d_cosim model.

## Fix

The project and every run folder must sit in a path without capitals. The model path is `$ROOT/build/rtl/rdo_seq.vvp`, which is lower case below the root.
