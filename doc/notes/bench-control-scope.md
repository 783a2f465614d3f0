# One-point results cannot be indexed

## Failure

The first version of the thd testbench stopped in its trim search on `vdb(outp, outn)[0]` with "indexing a scalar", so it printed no figure.

## Cause

Under the sign-off command's compatibility mode a one-point .ac result is a scalar, and ngspice refuses an index on a scalar.

## Fix

The testbenches use one-point results without an index. Values that must outlive an analysis are kept in shell variables (`set name = "$&vector"`), because the next analysis hides every vector of the plot before it.
