# Sequencer not reset when RST_N rises with the supply

## Failure

In a scratch transient with RST_N driven up together with VDD and CLK starting during the ramp, the sequencer was never reset. AMP_RST, SEG_ON and DONE stayed low and TRIM_EFF read 0 for the whole run.

## Cause

The level of RST_N at time 0 reaches the Icarus model as no event, so the asynchronous reset acts only on a later fall of RST_N or on a CLK edge while RST_N is low. RST_N crossed the bridge threshold before the first CLK edge.

## Fix

Every deck that includes the top level holds RST_N low over at least one rising CLK edge after VDD is up, and clocks through the power-up sequence, as the channel bench does (RST_N released at 50 us, CLK from 20 us). The same holds for the static benches, which need CLK during power-up to reach DONE.
