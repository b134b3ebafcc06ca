# Crossings

The signed-off corners pair slow process with low supply and cold, and fast process with high supply and hot. The specification's ranges also allow the other pairings, so `make -j2 crossings` runs the trip, compliance, stability and channel benches once at four more corners (benches/crossings.toml, outside CI):

| Corner | Process | VDD | Temperature | Passives |
|---|---|---|---|---|
| ss_cold_high | ss | 3.6 V | 0 C | wcs |
| ff_hot_low | ff | 2.9 V | 70 C | bcs |
| ss_cold_bcs | ss | 2.9 V | 0 C | bcs |
| ff_hot_wcs | ff | 3.6 V | 70 C | wcs |

## Run on the first-cut design

The only run so far was made at commit 81854fc, on the first-cut boosters, the schematic splitters with estimated wire loads and the sequencer without LOAD state or clock watchdog. All figures are from the schematic. It took 109 CPU minutes (61 minutes on two cores).

| Corner | Residual | Ended by comparator | Anodic | Quiescent | Trip, step / ramp | Booster PM | Integrator PM | Compliance error |
|---|---|---|---|---|---|---|---|---|
| ss_cold_high | +0.0166 nC | 1 | 98.7 us | 93.2 uA | 34.6 / 63.3 ns | 71.6 deg | 82.1 deg | 2.5e-5 % |
| ff_hot_low | +0.0135 nC | 1 | 98.9 us | 93.4 uA | 36.1 / 63.6 ns | 53.7 deg | 73.4 deg | not measured |
| ss_cold_bcs | +0.0140 nC | 1 | 98.5 us | 90.3 uA | 33.1 / 56.9 ns | 57.9 deg | 79.7 deg | 1.1e-5 % |
| ff_hot_wcs | +0.0169 nC | 1 | 99.2 us | 97.1 uA | 37.6 / 70.1 ns | 66.1 deg | 82.9 deg | 6.5e-5 % |

Every figure met its row's limit, so no case was kept as a row. The channel runs exit non-zero only because the model rows have no figure yet.

The compliance deck at ff_hot_low gave no figure, because the deck then carried its own temperature of 0 C, which signoff refuses at a 70 C corner. The deck now takes its models, supply and temperature from the corner. That case was not run again.

## Not run yet

The crossings have not been run on the present design (attempt-3 boosters, drawn splitters, LOAD state and clock watchdog). This stays listed in signoff/pending.
