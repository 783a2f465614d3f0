# Sequencer at the end of the boost ramp

## Failure

The sequencer's testbench, with a detector model that reads the empty ramp capacitor as an ended ramp, caught two faults in the first RTL that waited for RAMP_END. PR_RAMP fell at edge 19, one edge after PR_BOOST, so the ramp was cut almost at once. DONE rose 11 edges after PR_RAMP instead of RAMP_SETTLE (10).

## Cause

RAMP_END was masked only where the synchronised value was used. Samples taken at edges 17 and 18, while the boost was still on, were still in the two-stage synchroniser when PR_BOOST fell. The settle counter compared against RAMP_SETTLE after its increment, so it counted one edge too many.

## Fix

The first stage of the synchroniser takes RAMP_END and not PR_BOOST, so samples taken during the boost are dropped and the first real sample is at edge 19. The settle counter stops at RAMP_SETTLE - 1. Both cases stay in the testbench (`make logic`, failures = 0). The watchdog was raised from 2500 to 4000 edges once the CI run showed ramp ends up to 23.9 ms at slow 70 C over mismatch.
