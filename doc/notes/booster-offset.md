# Booster offset

## Design

A booster's offset is a fixed voltage between MAIN and TAP, so it moves the split by a fixed current whatever the code. At code 1 the splitter drops only about 4.8 mV, and each booster must hold its offset sigma, load included, to 0.35 mV or less so that fewer than 0.1 % of channels time out.

| Part | booster_n | booster_p |
|---|---|---|
| Input pair | PMOS 100 um x 10 um (1000 um2), wells at VDD | NMOS 140 um x 10 um (1400 um2) |
| Mirror load | NMOS 40 um x 10 um over rppd 1 um x 1152 um (300 kOhm, 0.3 V) | PMOS 40 um x 10 um under rppd 1 um x 960 um (250 kOhm, 0.25 V) |
| Second stage | NMOS 60 um x 3 um over 60 kOhm, 5 uA | PMOS 50 um x 2.5 um under 50 kOhm, 5 uA |
| Miller network | 2.5 pF with about 140 kOhm rhigh | 2.5 pF with about 140 kOhm rhigh |

- The pair's share is set by its area (7 mV um for hv NMOS, 4.5 mV um for hv PMOS).
- The degeneration makes the load current follow the resistors. The rppd resistors match to about 1.8 % um, far better than the devices, so the load now adds less than the pair.
- The second stage runs at five times the load's current density over a fifth of its resistance, so X rests at the level of D and the pair sees no systematic imbalance.
- The drop across the booster_p resistors is limited by headroom. Its pair's drains sit about 0.26 V above its sources at tt and 2.9 V.

## Attempts

Every figure below comes from the mismatch command (`signoff sim signoff/stim.toml mismatch --corner tt --samples 30 -j 2`), at tt and 2.9 V, seeds 1 to 30, on the schematic. The phase margin is the worst of both boosters at codes 31 and 1 from the stability command at tt.

| Attempt | Circuits | Change | booster_n sigma (mean) | booster_p sigma (mean) | Booster margin at tt |
|---|---|---|---|---|---|
| First cut | commit 399cd72 | 400 um2 pairs as two series devices, long undegenerated loads | 0.73 mV (-0.07 mV) | 0.47 mV (+0.04 mV) | 63 deg (sign-off run of the first landing) |
| 1 | commit e6b10f1 | 800 um2 PMOS and 1000 um2 NMOS pairs, rppd-degenerated loads (0.3 V and 0.15 V), 2.5 pF | 0.32 mV (-0.13 mV) | 0.35 mV (+0.07 mV) | 75 deg |
| 2 | commit ec1d130 | booster_n wells at VDD, 1000 um2 pair, 40 um load, 1 um wide resistors; booster_p 1400 um2 pair, 0.25 V degeneration | 0.26 mV (+0.005 mV) | 0.29 mV (+0.06 mV) | 80 deg |

The first cut and attempt 1 have 29 samples each. In the first-cut run the comparator deck of seed 30 started its transient from a transient operating point, and in attempt 1 the paths deck of seed 14 stopped with "timestep too small" at the 10 ns enable edge. Both were repaired in the command (ramped comparator rails, 50 ns enable edges), which then ran all 30 samples of attempt 2.

## Failures met

- In attempt 1 the PMOS pair of booster_n had only 0.13 V between its sources and drains at tt and 2.9 V (sources at 1.15 V, D at 1.01 V in a nominal run of the paths deck), because the 0.3 V of degeneration lifted the drains. Its gain fell, and the offset at code 31 carried a systematic -0.12 mV. The pair's wells now sit at VDD, where the body effect lifts the sources to 1.64 V, and the nominal offset is under 2 uV.
- The same attempt left booster_p at 0.352 mV, just over the limit, with a pair of 1000 um2. Its pair grew to 1400 um2 and its degeneration to 0.25 V, which its headroom still allows.

## Result

Attempt 2 meets 0.35 mV on both boosters. The code-1 timeout rate that follows is in the note "Code-1 timeout rate".

With the splitter cores drawn and extracted, the same command gives 0.210 mV (N) and 0.296 mV (P)
over the 30 samples of the CI run at commit d60e843, and 0.231 mV and 0.282 mV over 300 samples
(`make mismatch-code1`, same circuits); both runs are described in the note "Code-1 timeout rate".
