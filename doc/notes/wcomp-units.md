# Trip error read as missing its unit

## Failure

At slow the low-edge trip error was 0.25 mV, and the sign-off command marked the row wcomp_trip_lo as not measured.

## Cause

The command takes a figure far below its limit as a sign that the figure lacks its unit prefix. The error is printed in mV, and a small value is the expected result for a comparator that meets the row.

## Fix

The wcomp bench entry of the configuration lists both trip errors in `as_printed`, so the figures are judged as printed.
