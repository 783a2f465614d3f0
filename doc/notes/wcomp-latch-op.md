# Comparator latch at mid-rail after .op

## Failure

In the comparator testbench at slow, 1.5 V and 0 C, each rdo_wcomp drew 1.74 uA with EN low and CLK stopped, against a few pA expected. The slave latch node S1 sat at 0.75 V for the whole disabled interval.

## Cause

The transient started from an operating point in which the slave's hold loop had settled at its metastable point, so its inverters and the output driver conducted. The same deck with EN driven from a kit inverter instead of a kit buffer happened to land on a stable state, which is why the current was not seen at first. The error matters beyond the testbench, because the channel's supply-current rows are taken with the comparators unclocked, and two latches at mid-rail would add about 3.5 uA.

## Fix

The inverter that closes the slave loop (S2 to S3) is now a NAND gate with EN. With EN low and CLK low, S3 is forced high, so S1 is high and OUT is low, and .op has only one solution. With EN high the gate acts as the inverter it replaces. After the fix the two comparators draw 0.01 nA at slow and 86 nA at fast and 70 C (both at 1.5 V) with EN low.

Note that the master latch is transparent while CLK is low and follows D, which is held low while EN is low. CMP_CLK must therefore be low whenever CMP_EN is low, as rdo_seq does.
