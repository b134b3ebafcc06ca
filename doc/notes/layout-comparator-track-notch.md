# Metal3 notches between via pads of one net

## What we saw

The first drawn comparator failed M3.b (Metal3 space or notch of 0.21 um) at four places in its two channels.

## Cause

Each track was 0.3 um of Metal3, and every via landing on it draws a 0.39 um pad. Where a Metal2 line from below and a Metal4 line from above land on one net's track 0.58 um apart (the drain of XM1B and the drain of XL1B on O1P, for example), the two pads stand 0.045 um proud of the track and leave a notch of 0.19 um between them.

## Fix

The tracks are drawn 0.39 um wide, as wide as the pads, so no pad stands out of its track. The electrode monitor's tracks are drawn the same way.
