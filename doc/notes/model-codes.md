# Model residual at every code

Written by `make model-codes` (benches/model_codes.sh) from its last run, and committed with it.

The channel model takes its parameters from the block runs of the output paths and the
comparator at tt (3.3 V, 27 C), schematic splitters, no mismatch, trim 16, and runs one
cycle at each code. The transistor column is the whole channel at the same corner and trim,
from the runs of `make codes` at codes 1 to 16 (schematic splitters with the
extracted bus wiring) and from the channel bench at code 31 (extracted splitter cores), taken from their
logs in build/ where present and otherwise from the recorded code runs and the model document's tt row.
Codes without a transistor run are marked as not run.

| Code | Model residual (nC) | Model anodic (us) | Ended by comparator | Transistor residual (nC) | Model less transistors (pC) |
|---|---|---|---|---|---|
| 1 | -0.00436216 | 99.1642 | 1 | 0.00687425 | -11.2 |
| 2 | -0.00445505 | 98.8757 | 1 | 0.00560942 | -10.1 |
| 3 | -0.00454758 | 98.7794 | 1 | not run |  |
| 4 | -0.00464 | 98.7312 | 1 | 0.00275074 | -7.4 |
| 5 | -0.0047324 | 98.7023 | 1 | not run |  |
| 6 | -0.00482479 | 98.683 | 1 | not run |  |
| 7 | -0.00491714 | 98.6692 | 1 | not run |  |
| 8 | -0.0050095 | 98.6589 | 1 | -0.00237802 | -2.6 |
| 9 | -0.00510186 | 98.6508 | 1 | not run |  |
| 10 | -0.00519422 | 98.6444 | 1 | not run |  |
| 11 | -0.00528656 | 98.6391 | 1 | not run |  |
| 12 | -0.00537892 | 98.6348 | 1 | not run |  |
| 13 | -0.00547127 | 98.631 | 1 | not run |  |
| 14 | -0.00556362 | 98.6279 | 1 | not run |  |
| 15 | -0.00565597 | 98.6251 | 1 | not run |  |
| 16 | -0.0057483 | 98.6227 | 1 | -0.00815066 | +2.4 |
| 17 | -0.00584067 | 98.6206 | 1 | not run |  |
| 18 | -0.00593301 | 98.6187 | 1 | not run |  |
| 19 | -0.00602535 | 98.617 | 1 | not run |  |
| 20 | -0.00611766 | 98.6155 | 1 | not run |  |
| 21 | -0.00621003 | 98.6141 | 1 | not run |  |
| 22 | -0.00630235 | 98.6128 | 1 | not run |  |
| 23 | -0.00639467 | 98.6117 | 1 | not run |  |
| 24 | -0.00648701 | 98.6106 | 1 | not run |  |
| 25 | -0.00657935 | 98.6097 | 1 | not run |  |
| 26 | -0.00667171 | 98.6088 | 1 | not run |  |
| 27 | -0.00676406 | 98.6079 | 1 | not run |  |
| 28 | -0.00685641 | 98.6072 | 1 | not run |  |
| 29 | -0.00694874 | 98.6065 | 1 | not run |  |
| 30 | -0.00704112 | 98.6058 | 1 | not run |  |
| 31 | -0.0071334 | 98.6052 | 1 | -0.0115 | +4.4 |

Run: `make model-codes` on commit 62b65ae, finished 2026-12-24 15:22 UTC.

## Missing term

The model less the transistors is -11.2 pC at code 1, -10.1 pC at code 2, -7.4 pC at code 4, -2.6 pC at code 8, +2.4 pC at code 16 and +4.4 pC at code 31 (extracted splitter cores). The cathodic charges agree, and at codes 1 to 16 the difference is the anodic width. The transistor phase is longer by 3.65 us, 1.91 us, 1.00 us, 0.53 us and 0.30 us, close to 3.65 us divided by the code. That is what a fixed charge of about 86 fC on the record would give, since the P tap returns it at 23 nA per code, and at the electrode it is 131 times that, 11.3 pC at every code. The rest falls by about 0.9 pC per code.

1. Integrator reset injection. The paths deck at 3.3 V was run on with both paths off, the reset released at code 1 and then at code 31 (50 ns edges, 1 kOhm drive), and OUT - SUM read over the next 6 us. At code 31 it steps to -0.076 mV and stays there within 1 uV, -5.9 fC on 77.5 pF. At code 1 it steps to -1.7 mV and rises with a time constant of about 3.5 us, while SUM recovers 0.35 mV through the 75 pF of unselected units. Counting that charge as well gives +4.6 mV to +4.7 mV at every reading, +11.5 fC on 2.5 pF. At the electrode this is +1.5 pC at code 1 and -0.8 pC at code 31, in the right direction but about a seventh of the difference. The injection alone is not the missing term.

2. A cycle of the paths deck itself at code 1 (3.3 V, trim 16), with the integrator released 1 us before a 100 us sink phase, 10 us of gap and the source path on, each path on its own 1 kOhm enable, and the phase read where OUT - SUM falls through the comparator offset (-0.075 mV) with no comparator delay. It gives +10.9 pC and an anodic width of 104.1 us, against -4.5 pC and 99.1 us from the model on the same figures with the delay set to zero. So the term lies in the paths and the integrator while it integrates, which the block runs never see because they hold the integrator in reset. At the crossing SUM sits 1.66 mV above its level before the release, because OUT is falling at 9.3 mV/us, and the 75 pF of unselected units hold 125 fC of the source tap's charge. The record on the feedback capacitance therefore reaches the comparator's offset only after about 5.3 us more of the source phase (125 fC at 23.3 nA). The N tap's 2.297 pC and the P tap's 2.422 pC up to the crossing differ by that charge. As a model term, (cap_31 - C(code)) times the lag of SUM during the source phase gives +16.3 pC at code 1 and +8.2 pC at code 16. The first is near the difference, but the code-16 run has the model 2.4 pC high already, so the same fit through codes 1 and 31 misses a second term at the middle codes. The cathodic charges of the transistor runs at codes 2 to 16 also lie 0.8 % to 1.2 % above the straight line through codes 1 and 31 that the model takes for the DAC current.
