# Code-1 timeout rate

At code 1 the anodic phase lasts 100 us (1 + e_N)/(1 + e_P) for tap-share errors e_N and e_P, and the sequencer raises FAULT if it lasts 150 us. The booster offsets set most of these errors, because at code 1 the splitter drops only about 4.8 mV.

## Estimate from 30 samples

The mismatch command prints code1_anodic_us for each sample, the anodic width that the sample's shares, edge charges and comparator imply. We take the rate as the normal tail beyond 150 us, from the sample mean and the 95 % upper bound of sigma. With n - 1 degrees of freedom that bound is s (n - 1)^0.5 / chi2(0.05, n - 1)^0.5, a factor of 1.28 for 29 and 1.075 for 299 (Wilson-Hilferty approximation of the chi-square quantile).

Run: `signoff sim signoff/stim.toml mismatch --corner tt --samples 30 -j 2`, tt, 2.9 V, seeds 1 to 30, schematic, circuits of commit ec1d130.

| Figure | Sigma | Mean |
|---|---|---|
| booster_offset_n_mv | 0.257 mV | +0.005 mV |
| booster_offset_p_mv | 0.287 mV | +0.060 mV |
| comparator_offset_mv | 1.93 mV | -0.13 mV |
| comparator_delay_ns | 1.6 ns | 42.2 ns |
| tap_share_n_code1 | 4.4 % of the share | 0.0075836 |
| tap_share_p_code1 | 4.9 % of the share | 0.0074945 |
| code1_anodic_us | 6.17 us | 101.0 us |

With the bounded sigma of 7.89 us the timeout lies 6.2 sigma above the mean, which puts the rate near 3e-8 %, far below 0.1 %. The widest sample was 111.4 us. The normal tail this far out only says that the rate is negligible, because the width is a ratio of shares and its distribution is not exactly normal.

For comparison, the first-cut boosters gave 102.5 us and 14.8 us over 29 samples in the same command (commit 399cd72), so the bound of 19.0 us placed the timeout 2.5 sigma out and the rate near 0.6 %.

## Estimate from 300 samples

`make mismatch-code1` runs the same command for 300 samples into build/mismatch-code1. Its figures are not recorded here yet.
