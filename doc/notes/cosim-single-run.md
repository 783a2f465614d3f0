# Icarus model runs once per ngspice process

## Failure

A scratch deck of the top level ran two `.ac` analyses and then a transient after `alterparam` and `reset`. Only the first analysis had a working sequencer. Every later one printed "This VVP simulation has already run and can not be reused", then a warning of mismatched input and output counts (10/0 and 15/0), and ran on with all sequencer outputs stuck. DONE never rose in the transient, and ngspice still exited normally.

## Cause

The d_cosim model loads Icarus' libvvp, which runs one simulation per process and cannot be restarted by `reset` or by a new analysis.

## Fix

The transient that carries the readout must be the first analysis of its deck. A deck that has to search the trim code first must do it in a separate ngspice run, and every deck must check that DONE rose, because a dead sequencer gives no error. The same scratch deck with `alterparam` and `reset` before its first transient ran the whole power-up and self-test.
