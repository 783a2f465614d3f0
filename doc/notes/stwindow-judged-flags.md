# Window test read a missing judged bit as no catch

## Failure

The stwindow command bench reads the judged bits of each moved step from its final deck, and a catch counts only when both bits match the expected pair. A copy of the deck that prints no judged_lo lines ran to the end and reported catch_high = 0 and catch_low = 0 with the ideal stand-in amplifier at tt, which reads as a window that fails to catch the moved steps, not as a bench that could not measure.

## Cause

The script read both bits in one assignment, `judged="$(figure ... judged_lo) $(figure ... judged_hi)" || exit 1`. The status of such an assignment is that of its last command substitution, so only the judged_hi lookup could stop the bench, and an empty low bit only spoiled the comparison. The bits were also cut at their decimal point with `sed`, so a value such as 0.5 or 2 compared as an ordinary mismatch.

## Fix

Each flag is read on its own line through a helper that stops the bench unless the log holds exactly one line with the value 0 or 1. The judged bits, fail_latched and the nominal pass flag all use it. The stwindow measurement test applies two planted deck bugs to copies of the project, one that drops the judged_lo lines and one that prints judged_hi as the sum of the comparator bit and REF_SWAP in place of their XOR, and each must stop the bench with its own message. Both did in the test run of this change, while the old script on the first copy printed the two zero catches above.
