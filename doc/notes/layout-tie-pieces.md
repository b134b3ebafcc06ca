# Guard ring and tie rows built from tap cells

## What we saw

- splitter_n failed M1.b (Metal1 space or notch of 0.18 um) at the ends of every tie row, where the row met the ring.
- splitter_p failed Cnt.b (contact space of 0.18 um) at the ring's corners and at the ends of every tie row, and after that fix NBL.b (nBuLay space of 1.5 um) at the four corners.

## Cause

The ring and the tie rows were tap cells (ptap1, ntap1) that met edge to edge. The ntap1 cell places its outer contacts 0.08 um inside its Activ, so two abutted pieces put contacts 0.16 um apart. Each ntap1 also draws nBuLay 0.24 um beyond its Activ, so pieces a short gap apart leave a buried-layer gap far below 1.5 um. On the N side, a Metal1 strap of our own over a tie row stopped 0.04 um short of the ring cell's Metal1, which left a notch.

## Fix

- Every tie piece keeps a 0.6 um gap from its neighbour, so no two cells' contacts meet.
- Metal1 bridges continue each piece's own Metal1, at the coordinates that the cell reports, so the union has no notch.
- On the P side the script draws nBuLay over the side bars and the tie rows, so the buried layer is one merged shape.
