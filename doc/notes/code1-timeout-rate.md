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

Run: `signoff sim signoff/stim.toml mismatch --corner tt --samples 300 -j 3 --out build/mismatch-code1`
(the command of `make mismatch-code1`, with three jobs), tt, 2.9 V, seeds 1 to 300, splitter cores
extracted with capacitance, the other blocks from their schematics, circuits of commit d60e843
(unchanged at 5b86a59, where it ran), started 2026-12-23 16:56 UTC and finished 19:25 UTC on a
machine shared with other runs. All 300 samples gave every figure.

| Figure | Sigma | Mean | Least | Greatest |
|---|---|---|---|---|
| booster_offset_n_mv | 0.231 mV | -0.017 mV | -0.750 mV | +0.668 mV |
| booster_offset_p_mv | 0.282 mV | +0.005 mV | -0.735 mV | +0.827 mV |
| comparator_offset_mv | 1.92 mV | -0.13 mV | -4.68 mV | +4.63 mV |
| comparator_delay_ns | 1.65 ns | 42.6 ns | 39.2 ns | 46.2 ns |
| tap_share_n (code 31) | 0.22 % of the share | 0.0075729 | 0.0075232 | 0.0076205 |
| tap_share_p (code 31) | 0.27 % of the share | 0.0075757 | 0.0075140 | 0.0076300 |
| tap_share_n_code1 | 3.9 % of the share | 0.0075535 | 0.0066462 | 0.0083948 |
| tap_share_p_code1 | 4.6 % of the share | 0.0075697 | 0.0065678 | 0.0085171 |
| code1_anodic_us | 6.40 us | 99.16 us | 84.0 us | 119.5 us |
| residual_nc (untrimmed, code 31) | 0.0365 nC | -0.014 nC | -0.099 nC | +0.104 nC |

Both booster sigmas are below the 0.35 mV budget. With 299 degrees of freedom the 95 % upper
bound of sigma is 1.0725 times the sample sigma, 6.87 us, so the 150 us timeout lies 7.4 bounded
sigma above the mean: under a normal tail the rate is near 7e-14, and the widest of the 300
samples ended at 119.5 us, 30 us short of the timeout. Either way the code-1 timeout rate is far
below 0.1 %. The residual row at 300 samples gives mean - 3 sigma = -0.124 nC and mean + 3 sigma
= +0.096 nC against 0.6 nC.

The CI's own 30-sample run of the same command on the extracted cores (clean-clone `.ci/run` at
commit d60e843) gave 0.210 mV and 0.296 mV for the booster offsets, 1.93 mV for the comparator and
100.0 us +- 5.77 us for code 1 (bounded sigma 7.38 us, 6.8 sigma to the timeout).
