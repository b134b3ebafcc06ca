# Crossings

The signed-off corners pair slow process with low supply and cold, and fast process with high supply and hot. The specification's ranges also allow the other pairings, so `make -j2 crossings` runs the trip, compliance, stability and channel benches once at four more corners (benches/crossings.toml, outside CI):

| Corner | Process | VDD | Temperature | Passives |
|---|---|---|---|---|
| ss_cold_high | ss | 3.6 V | 0 C | wcs |
| ff_hot_low | ff | 2.9 V | 70 C | bcs |
| ss_cold_bcs | ss | 2.9 V | 0 C | bcs |
| ff_hot_wcs | ff | 3.6 V | 70 C | wcs |

## Run on the present design

`make -j4 crossings` at commit 715f10d (attempt-3 boosters, drawn splitters extracted with
capacitance, LOAD state, clock watchdog, supply monitor with its wire loads), started
2026-12-23 17:49 UTC on a machine shared with other runs, last run finished 18:58 UTC. CPU time
was not measured. The channel and trip benches simulate the extracted splitter cores; stability
and compliance simulate the schematic cells, as in the signed-off corners.

| Corner | Residual | Ended by comparator | Anodic | Quiescent | Trip, step / ramp | Booster PM | Integrator PM | Compliance error, current / split |
|---|---|---|---|---|---|---|---|---|
| ss_cold_high | -0.0135 nC | 1 | 98.4 us | 95.8 uA | 34.7 / 63.4 ns | 96.3 deg | 82.1 deg | 4.5e-5 / 8.4e-5 % |
| ff_hot_low | -0.0088 nC | 1 | 98.7 us | 95.6 uA | 36.2 / 63.7 ns | 60.5 deg (rerun) | 73.4 deg | 2.6e-5 / 2.4e-4 % |
| ss_cold_bcs | -0.0090 nC | 1 | 98.2 us | 92.3 uA | 33.2 / 57.0 ns | 69.3 deg | 79.7 deg | 1.1e-5 / 5.3e-5 % |
| ff_hot_wcs | -0.0117 nC | 1 | 98.9 us | 99.8 uA | 37.6 / 70.1 ns | 83.7 deg | 82.9 deg | 9.9e-5 / 6.5e-4 % |

Every figure meets its row's limit (residual within 0.3 nC, trip 200 ns or less, booster 45 deg,
integrator 60 deg, compliance 2 %, quiescent 120 uA), so no case is kept as a row. The channel runs
exit non-zero only because the model rows have no figure yet, and `make crossings` therefore ends
in an error until the model lands.

At ff_hot_low the stability command first gave no booster figure: its operating point did not
converge from the bench's nodesets (note "Booster stability bench at ff, 70 C, 2.9 V"). The bench
was mended and its stability run repeated alone at that corner
(`signoff sim benches/crossings.toml stability --corner ff_hot_low`, commit ff88728 content),
which gives the 60.5 deg above; the other three corners of the table did not need it.

## First run, on the first-cut design

The only run so far was made at commit 81854fc, on the first-cut boosters, the schematic splitters with estimated wire loads and the sequencer without LOAD state or clock watchdog. All figures are from the schematic. It took 109 CPU minutes (61 minutes on two cores).

| Corner | Residual | Ended by comparator | Anodic | Quiescent | Trip, step / ramp | Booster PM | Integrator PM | Compliance error |
|---|---|---|---|---|---|---|---|---|
| ss_cold_high | +0.0166 nC | 1 | 98.7 us | 93.2 uA | 34.6 / 63.3 ns | 71.6 deg | 82.1 deg | 2.5e-5 % |
| ff_hot_low | +0.0135 nC | 1 | 98.9 us | 93.4 uA | 36.1 / 63.6 ns | 53.7 deg | 73.4 deg | not measured |
| ss_cold_bcs | +0.0140 nC | 1 | 98.5 us | 90.3 uA | 33.1 / 56.9 ns | 57.9 deg | 79.7 deg | 1.1e-5 % |
| ff_hot_wcs | +0.0169 nC | 1 | 99.2 us | 97.1 uA | 37.6 / 70.1 ns | 66.1 deg | 82.9 deg | 6.5e-5 % |

Every figure met its row's limit, so no case was kept as a row. The channel runs exit non-zero only because the model rows have no figure yet.

The compliance deck at ff_hot_low gave no figure, because the deck then carried its own temperature of 0 C, which signoff refuses at a 70 C corner. The deck now takes its models, supply and temperature from the corner. That case was not run again.
