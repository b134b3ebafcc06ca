# Whole-channel runs at codes 1 to 16

Written by `make codes` (tests/codes.sh) from its last run, and committed with it.

The whole channel runs one cycle at each code with the typical trim, on the
transistor schematics at tt (3.3 V, 27 C) with no mismatch. Each run passes
through the code check: an OUT swing of 0.8 V to 1.0 V, an anodic phase of
100 us +- 15 us ended by the comparator, and a residual within 20 pC plus 3 %
of the cathodic charge.

| Code | Cathodic (nC) | Anodic (us) | Swing (V) | Residual (nC) | Bound (nC) | Verdict | CPU (min) |
|---|---|---|---|---|---|---|---|
| 1 | 0.309509 | 102.813 | 0.921757 | 0.00687425 | 0.0292853 | PASS | 17.8 |
| 2 | 0.612367 | 100.789 | 0.919855 | 0.00560942 | 0.038371 | PASS | 17.6 |
| 4 | 1.2174 | 99.7306 | 0.919678 | 0.00275074 | 0.0565219 | PASS | 17.6 |
| 8 | 2.42435 | 99.1914 | 0.919004 | -0.00237802 | 0.0927304 | PASS | 17.3 |
| 16 | 4.82409 | 98.923 | 0.917018 | -0.00815066 | 0.164723 | PASS | 16.4 |

Run: `make codes` on commit b0c6fd4, finished 2026-12-24 06:44 UTC.
