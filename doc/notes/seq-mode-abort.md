# MODE change during the self-test

## Failure

The first cut of rdo_seq held a MODE change made during the self-test until the test ended, and let the test run on to PASS. A MODE change must abort the test like a fall of TEST.

## Cause

The test phase checked only TEST for an abort.

## Fix

The sequencer stores the synchronised MODE when the test starts and aborts when it differs. The abort idles the injector under AMP_RST, latches FAIL and applies the new mode under the closing pulse. The testbench changes MODE before every edge of the test and checks the closing pulse, the verdict and the final mode.
