# Comparator testbench read every strobe as a change

## Failure

The first version of the strobe sampler in the comparator testbench counted 199 output changes in 200 strobes and reported no trip point.

## Cause

The sampler compared each sample with a threshold in a `let` line written with `>`. In the ngspice control language `>` redirects the output of a command to a file, so the line wrote a file named `half` and kept the raw voltage instead of a 0 or 1 flag.

## Fix

Comparisons in the control section use the word operators (`gt`, `lt`, `<>`). You can check a change to the sampler with three scratch cases: a threshold moved by a known offset must show that offset in the error, swapped inputs must report 999 mV, and a stopped clock must report 999 mV.
