# Thick-gate oxide between array rows

## What we saw

The first drawn splitter_n failed the kit's DRC deck with 210 errors of TGO.e (ThickGateOx space of 0.86 um, merge if less), one between every two rows of units.

## Cause

The nmosHV cell draws its own ThickGateOx 0.52 um beyond its Activ, so two rows at a pitch of 2.6 um leave 0.56 um between their oxide shapes. Shapes of the same layer that close must be merged. The pmosHV cell extends its oxide by 0.62 um, so the P array had the same gap of 0.36 um.

## Fix

The script draws one ThickGateOx rectangle over each column of units, from the bottom dummy row to the top one, at the cell's own margin (0.27 um for N, 0.62 um for P). The row pitch stays at 2.6 um. The substrate and well ties between rows lie under that oxide, which the deck accepts.
