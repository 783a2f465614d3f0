# Start-up time always read at the end of the silent window

## Failure

The first channel bench printed a start-up time of 1.8997 ms at tt, just under the 1.9 ms end of the silent window, whatever the channel did.

## Cause

The settled test was multiplied by a mask that is 1 before 1.9 ms and 0 after it, and the time was taken at the last crossing of 1. A channel still outside its band at 1.9 ms crossed 1 exactly where the mask fell, so the bench reported the end of the window instead of a failure.

## Fix

The bench now takes the last sample inside the window that is outside either band (differential output within 5 mV of its final value, common mode within 10 mV of VCM). A channel that is still outside a band at the end of the window prints `startup_ms = 999`, which fails the row. The bench also prints `diff_settle_ms` and `cm_error_mv`, so you can see which band was missed.
