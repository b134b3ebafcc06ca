# TopVia1 enclosure in the strap via fields

## What we saw

The first drawn splitter_n failed TV1.d (TopMetal1 enclosure of TopVia1 of 0.42 um) at 70 vias of the COM and MAIN strap via fields.

## Cause

The via fields started 0.52 um inside the strip's edge, where the TopMetal1 strap also ends at the outer strips and at the strap's top and bottom. A 0.42 um via centred there has only 0.31 um of TopMetal1 around it. TopMetal1 needs 0.42 um, four times the 0.1 um that Metal5 needs below the same via.

## Fix

The TopVia1 field starts 0.7 um inside the strip and strap edges. The field has 40 vias a strip, which keeps its resistance near 0.1 ohm at the kit's high-resistance corner.
