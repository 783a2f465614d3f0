# Self-test fails on the high-edge comparator

## Failure

The selftest bench at tt latches FAIL although every step lies inside the window. The differential output at each strobe is 389.3 mV and -389.3 mV in high mode and 389.8 mV and -389.8 mV in low mode, against a window of 356.5 to 448.8 mV. The low-edge comparator judges every step correctly. The high-edge comparator reads 0 on the positive steps and 1 on the negative steps, so each step is judged too large.

| Step | Output at strobe | REF_SWAP | CMP_LO | CMP_HI | Expected CMP_HI |
|---|---|---|---|---|---|
| High mode, positive | 389.3 mV | 0 | 1 | 0 | 1 |
| High mode, negative | -389.3 mV | 1 | 0 | 1 | 0 |
| Low mode, positive | 389.8 mV | 0 | 1 | 0 | 1 |
| Low mode, negative | -389.8 mV | 1 | 0 | 1 | 0 |

The same deck in plain ngspice, without the `.spiceinit` that signoff writes into its run folder, gives steps of 397.2 mV and latches PASS.

## Cause

Not found yet. The comparator testbench run under the sign-off settings at tt trips at 356.75 mV and 448.05 mV. With both outputs raised by 60 mV, the output common mode that the channel shows (see the note on the amplifier's output common mode), it trips at 352.75 mV and 443.05 mV. A common-mode shift of that size therefore moves the high trip point by about 6 mV, far less than the 60 mV needed to misjudge a 389 mV step. The difference lies in the top level, for example the comparator bias VBNC from rdo_bias or the short time from CMP_EN to the first strobe, and is not in the comparator testbench.

## Fix

Open. The selftest and stwindow benches print the judged bits of every step, so you can see the verdict of each comparator after a change.
