# Model residual at every code

Written by `make model-codes` (benches/model_codes.sh) from its last run, and committed with it.

The channel model takes its parameters from the block runs of the output paths, the
comparator and the integrator's lag at tt (3.3 V, 27 C), schematic splitters, no mismatch, trim 16, and runs one
cycle at each code. The transistor column is the whole channel at the same corner and trim,
from the runs of `make codes` at codes 1 to 16 (schematic splitters with the
extracted bus wiring) and from the channel bench at code 31 (extracted splitter cores), taken from their
logs in build/ where present and otherwise from the recorded code runs and the model document's tt row.
Codes without a transistor run are marked as not run.

| Code | Model residual (nC) | Model anodic (us) | Ended by comparator | Transistor residual (nC) | Model less transistors (pC) |
|---|---|---|---|---|---|
| 1 | 0.00711123 | 102.913 | 1 | 0.00687425 | +0.2 |
| 2 | 0.00662689 | 100.689 | 1 | 0.00560942 | +1.0 |
| 3 | 0.00614539 | 99.9465 | 1 | not run |  |
| 4 | 0.00566461 | 99.5749 | 1 | 0.00275074 | +2.9 |
| 5 | 0.00518411 | 99.3519 | 1 | not run |  |
| 6 | 0.00470376 | 99.2032 | 1 | not run |  |
| 7 | 0.0042235 | 99.097 | 1 | not run |  |
| 8 | 0.0037433 | 99.0173 | 1 | -0.00237802 | +6.1 |
| 9 | 0.0032631 | 98.9554 | 1 | not run |  |
| 10 | 0.00278296 | 98.9058 | 1 | not run |  |
| 11 | 0.00230279 | 98.8652 | 1 | not run |  |
| 12 | 0.00182266 | 98.8314 | 1 | not run |  |
| 13 | 0.00134256 | 98.8028 | 1 | not run |  |
| 14 | 0.000862453 | 98.7783 | 1 | not run |  |
| 15 | 0.000382344 | 98.757 | 1 | not run |  |
| 16 | -9.77764e-05 | 98.7384 | 1 | -0.00815066 | +8.1 |
| 17 | -0.000577824 | 98.722 | 1 | not run |  |
| 18 | -0.00105792 | 98.7074 | 1 | not run |  |
| 19 | -0.00153803 | 98.6944 | 1 | not run |  |
| 20 | -0.00201814 | 98.6826 | 1 | not run |  |
| 21 | -0.00249823 | 98.672 | 1 | not run |  |
| 22 | -0.00297825 | 98.6623 | 1 | not run |  |
| 23 | -0.00345834 | 98.6535 | 1 | not run |  |
| 24 | -0.00393843 | 98.6454 | 1 | not run |  |
| 25 | -0.00441852 | 98.638 | 1 | not run |  |
| 26 | -0.00489862 | 98.6311 | 1 | not run |  |
| 27 | -0.0053787 | 98.6248 | 1 | not run |  |
| 28 | -0.0058587 | 98.6189 | 1 | not run |  |
| 29 | -0.00633881 | 98.6134 | 1 | not run |  |
| 30 | -0.00681887 | 98.6082 | 1 | not run |  |
| 31 | -0.00729893 | 98.6034 | 1 | -0.0115 | +4.2 |

Run: `make model-codes` on commit 5a460ab, finished 2026-12-24 16:08 UTC.

## Missing term

The model less the transistors is -11.2 pC at code 1, -10.1 pC at code 2, -7.4 pC at code 4, -2.6 pC at code 8, +2.4 pC at code 16 and +4.4 pC at code 31 (extracted splitter cores). The cathodic charges agree, and at codes 1 to 16 the difference is the anodic width. The transistor phase is longer by 3.65 us, 1.91 us, 1.00 us, 0.53 us and 0.30 us, close to 3.65 us divided by the code. That is what a fixed charge of about 86 fC on the record would give, since the P tap returns it at 23 nA per code, and at the electrode it is 131 times that, 11.3 pC at every code. The rest falls by about 0.9 pC per code.

1. Integrator reset injection. The paths deck at 3.3 V was run on with both paths off, the reset released at code 1 and then at code 31 (50 ns edges, 1 kOhm drive), and OUT - SUM read over the next 6 us. At code 31 it steps to -0.076 mV and stays there within 1 uV, -5.9 fC on 77.5 pF. At code 1 it steps to -1.7 mV and rises with a time constant of about 3.5 us, while SUM recovers 0.35 mV through the 75 pF of unselected units. Counting that charge as well gives +4.6 mV to +4.7 mV at every reading, +11.5 fC on 2.5 pF. At the electrode this is +1.5 pC at code 1 and -0.8 pC at code 31, in the right direction but about a seventh of the difference. The injection alone is not the missing term.

2. A cycle of the paths deck itself at code 1 (3.3 V, trim 16), with the integrator released 1 us before a 100 us sink phase, 10 us of gap and the source path on, each path on its own 1 kOhm enable, and the phase read where OUT - SUM falls through the comparator offset (-0.075 mV) with no comparator delay. It gives +10.9 pC and an anodic width of 104.1 us, against -4.5 pC and 99.1 us from the model on the same figures with the delay set to zero. So the term lies in the paths and the integrator while it integrates, which the block runs never see because they hold the integrator in reset. At the crossing SUM sits 1.66 mV above its level before the release, because OUT is falling at 9.3 mV/us, and the 75 pF of unselected units hold 125 fC of the source tap's charge. The record on the feedback capacitance therefore reaches the comparator's offset only after about 5.3 us more of the source phase (125 fC at 23.3 nA). The N tap's 2.297 pC and the P tap's 2.422 pC up to the crossing differ by that charge. As a model term, (cap_31 - C(code)) times the lag of SUM during the source phase gives +16.3 pC at code 1 and +8.2 pC at code 16. The first is near the difference, but the code-16 run has the model 2.4 pC high already, so the same fit through codes 1 and 31 misses a second term at the middle codes. The cathodic charges of the transistor runs at codes 2 to 16 also lie 0.8 % to 1.2 % above the straight line through codes 1 and 31 that the model takes for the DAC current.

3. The lag as a figure of the paths deck. A probe of the integrator alone (3.3 V, source path only, reset opened ahead of the tap) read the charge the P tap has delivered less the change of the record on the feedback capacitance, which is the charge held on the unselected units and on SUM. On a settled ramp it is 89 fC at code 1, 81 fC at code 4, 67 fC at code 8, 43 fC at code 16 and -4 fC at code 31, so a straight line through codes 1 and 31 meets codes 4, 8 and 16 within 1 fC. SUM lags the ramp by 1.2 mV at code 1 and 2.2 mV at code 16. The lag deck reads this charge at codes 1 and 31 (lag_1 and lag_31) and the model holds it off the record while the source runs. On its figures (lag_1 = 87.5 fC, lag_31 = -1.3 fC) the table above gives +0.2, +1.0, +2.9, +6.1, +8.1 and +4.2 pC at codes 1, 2, 4, 8, 16 and 31, and the anodic widths of codes 1 to 16 agree with the transistor runs within 0.2 us. Codes 8 and 16 remain outside 5 pC. The lag windows were first part of the paths deck, where the reset opened only 3 us ahead of the code-1 window and lag_1 = 95 fC carried about 8 fC of the record's own settling (note "Lag windows of the integrator"). That figure put every difference 0.5 pC to 1 pC higher (+1.2, +2.0, +3.8, +6.9 and +8.6 pC at codes 1 to 16).

A transient of the paths deck at every binary code (3.3 V, the deck's own windows) puts its figures into the closed-form charge balance in place of the straight lines. The cathodic charges then meet the transistor runs within 0.05 % at codes 2 to 16, but the residual moves by only +0.2, -0.2, -1.3 and -1.7 pC at codes 2, 4, 8 and 16. All of that comes from the edge charges, since the settled currents alone move it by 0.02 pC at most. The DAC's departure from the straight line is therefore not the second term. About 5 pC at codes 8 and 16 is still unexplained. It is not in the paths, the lag or the integrator's injection, and the next candidates are the channel's own enables (the latch rather than a 1 kOhm drive) and the extracted bus wiring that the code runs carry and the block runs do not.
