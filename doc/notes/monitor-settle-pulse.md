# Monitor outputs pulse at enable

## What we saw

The first settling check of the monitor bench required the output whose edge ELEC lies inside to stay low from the enable on. It failed at tt, because that output went high for about 0.2 us, some 0.2 us after EN rose.

## Cause

At the enable both tails start at once. The second stage's output B2 is a small node, while the mirror gate B1 carries both 20 um2 mirror devices, so B2 rises first and the output stage reads it as a decision. Both comparators' B2 rose in the same way.

## Fix

The sequencer reads ABOVE and BELOW only after MON_ON (12 clocks), so a pulse in the first microsecond is harmless. The bench now counts it as part of the settling: settle_us runs from EN to the last crossing of either output, and the output that must end low is read low at the end of the enable. The measurement tests include a case where the other output's pulse ends after the expected output's edge.
