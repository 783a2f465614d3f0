# Control-language vectors in the amplifier benches

## Failure

The first trim search of the noise bench walked all 16 codes and found the same gain at each of them, so it reported code 0. The sweep of the two modes in the gain bench stopped after one mode with "vector is not available".

## Cause

In ngspice's control language a vector made with `let` while an analysis plot is current belongs to that plot, and the next analysis hides it. Inside an analysis plot the name `vdd` is also the node voltage of the supply node, which is zero in an .ac run, so every trim bit was driven to 0 V once every node was saved.

## Fix

Every scalar that a loop keeps is declared before the first analysis, and the supply parameter is copied into `supply` at the start. A result that must outlive its analysis is read from its own plot by name (`{$voltage_plot}.tv` in the stability bench).
