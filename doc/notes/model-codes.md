# Model residual at every code

Written by `make model-codes` (benches/model_codes.sh) from its last run, and committed with it.

The channel model takes its parameters from the block runs of the output paths and the
comparator at tt (3.3 V, 27 C), schematic splitters, no mismatch, trim 16, and runs one
cycle at each code. The transistor column is the whole channel at the same corner and trim,
from the runs of `make codes` at codes 1 to 16 (schematic splitters with the
extracted bus wiring) and from the channel bench at code 31 (extracted splitter cores, the run of make datasheet), where
their logs were present in build/. Codes without a transistor run are marked as not run.

| Code | Model residual (nC) | Model anodic (us) | Ended by comparator | Transistor residual (nC) |
|---|---|---|---|---|
| 1 | -0.00436216 | 99.1642 | 1 | 0.00687425 |
| 2 | -0.00445505 | 98.8757 | 1 | 0.00560942 |
| 3 | -0.00454758 | 98.7794 | 1 | not run |
| 4 | -0.00464 | 98.7312 | 1 | 0.00275074 |
| 5 | -0.0047324 | 98.7023 | 1 | not run |
| 6 | -0.00482479 | 98.683 | 1 | not run |
| 7 | -0.00491714 | 98.6692 | 1 | not run |
| 8 | -0.0050095 | 98.6589 | 1 | -0.00237802 |
| 9 | -0.00510186 | 98.6508 | 1 | not run |
| 10 | -0.00519422 | 98.6444 | 1 | not run |
| 11 | -0.00528656 | 98.6391 | 1 | not run |
| 12 | -0.00537892 | 98.6348 | 1 | not run |
| 13 | -0.00547127 | 98.631 | 1 | not run |
| 14 | -0.00556362 | 98.6279 | 1 | not run |
| 15 | -0.00565597 | 98.6251 | 1 | not run |
| 16 | -0.0057483 | 98.6227 | 1 | -0.00815066 |
| 17 | -0.00584067 | 98.6206 | 1 | not run |
| 18 | -0.00593301 | 98.6187 | 1 | not run |
| 19 | -0.00602535 | 98.617 | 1 | not run |
| 20 | -0.00611766 | 98.6155 | 1 | not run |
| 21 | -0.00621003 | 98.6141 | 1 | not run |
| 22 | -0.00630235 | 98.6128 | 1 | not run |
| 23 | -0.00639467 | 98.6117 | 1 | not run |
| 24 | -0.00648701 | 98.6106 | 1 | not run |
| 25 | -0.00657935 | 98.6097 | 1 | not run |
| 26 | -0.00667171 | 98.6088 | 1 | not run |
| 27 | -0.00676406 | 98.6079 | 1 | not run |
| 28 | -0.00685641 | 98.6072 | 1 | not run |
| 29 | -0.00694874 | 98.6065 | 1 | not run |
| 30 | -0.00704112 | 98.6058 | 1 | not run |
| 31 | -0.0071334 | 98.6052 | 1 | -0.0115162 |

Run: `make model-codes` on commit 787e548, finished 2026-12-24 06:50 UTC.
