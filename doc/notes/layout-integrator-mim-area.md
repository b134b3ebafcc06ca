# MIM area limit on the reset capacitor

## What we saw

The schematic's 18 pF reset capacitor XCCR was one cmim of 110 um by 110 um, or 12,100 um2. The kit's DRC deck limits a single MIM to 5625 um2 (MIM.g), so that device could not be drawn as one cell. We found the rule in the deck before drawing, so no DRC run failed on it.

## Cause

The schematic was sized before the layout, from the capacitance alone.

## Fix

XCCR is now four cmim units of 55 um by 55 um in parallel (XCCR_0 to XCCR_3) in both the schematic and the layout, with the same area in all. The four units add 440 um of edge, about 0.02 pF at the kit's edge capacitance, next to 18 pF. On the schematic the split alone moved the loop margin by 0.03 degree or less at every corner.
