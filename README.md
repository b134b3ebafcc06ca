# khova-stim

khova-stim is a charge-balanced biphasic stimulator channel for implantable
neuromodulation, built as IP on IHP SG13G2 with sg13_hv devices. It runs from
a 2.9 V to 3.6 V battery rail at 0 C to 70 C and drives one electrode with up
to 93 uA (5-bit code, 3 uA LSB).

The channel balances charge by synchronous detection. Each polarity's current
passes through a MOS splitter of 128 deep-triode units, one of which feeds a
tap into an integrator while 127 feed the electrode. The cathodic tap pulls
charge out of the integrator and the anodic tap pushes it back. A comparator
watches the integrator return to its start level and clears a latch, which
ends the anodic phase without waiting for a clock edge. DAC mismatch therefore
does not matter; only the two splitters' ratios do, and those are trimmed by
static pins.

An electrode hold by short-pulse insertion goes beyond the specification as a
mode. With INSERT_EN high every cycle ends in a hold stage: a window comparator
on ELEC (12 mV either side of VREF) is powered, and pulses of 6 uA for 20 us
move C_H towards VREF until it lies inside the window, when HELD rises. A START
with CODE 0 runs the hold stage alone. With INSERT_EN low the channel runs
exactly as before, and every signed-off figure stands.

## Block diagram

```
                 VDD
                  |
    CODE ---> DAC_P (31 x 3 uA) <------------------------------+ anodic_on
                  |                                            |
              SPLIT_P  1 tap : 127 main + trim                 |
               |tap          |main                             |
          tap cascode    main cascode <- booster_p             |
               |             |                                 |
    SUM <------+             +--> ELEC -- R_S -- C_H || R_F -- VREF
    (VREF)     |             |                                 |
          tap cascode    main cascode <- booster_n             |
               |tap          |main                             |
              SPLIT_N  1 tap : 127 main + trim                 |
                  |                                            |
    CODE ---> DAC_N (31 x 3 uA) <-- cathodic_on                |
                  |                                            |
                 VSS                                           |
                                                               |
    SUM --[31 x Cu, switched by CODE]-- OUT, reset switch       |
    OUT, SUM --> comparator --> latch (reset) ------------------+
    sequencer (1 MHz, VDDD) --> level_up --> code, cathodic_on,
        anodic_set, anodic_stop, int_reset
    supply monitor --> DAC enables, latch reset, integrator reset,
        and the sequencer's asynchronous clear
    clock watchdog (sequencer heartbeat) --> DAC enables off when the
        clock stops, and a flag that raises FAULT for that cycle; its
        anodic-enable gate also takes the hold stage's source pulses
    ELEC, VREF --> electrode monitor (window, powered in the hold stage)
        --> ABOVE, BELOW --> level_down --> sequencer (INSERT_EN, HELD)
```

Seven of the fifteen leaf cells are drawn from the kit's device cells, one
short script a block in layout/ (`make layout`, GDS never committed), and every
bench of the channel simulates them after extraction (capacitance only): the
two splitter cores in common centroid, both boosters, the comparator, the
integrator with its 31 unit capacitors and their dummies in one common-centroid
array, and the electrode monitor. Each has a configuration of kind analog of
its own, whose row judges that block drawn and extracted (doc/splitter_layout.md,
doc/booster_layout.md, doc/comparator_layout.md, doc/integrator_layout.md and
doc/electrode_monitor_layout.md). The bias, DACs, latch, level shifters, supply
monitor and clock watchdog are simulated from their transistor schematics.

| Drawn block | Area | Wiring | Row | Drawn (tt / ss_cold / ff_hot) | Schematic |
|---|---|---|---|---|---|
| splitter_n | 64,624 um2 | 2,387 fF | tap_share within 1 % | see the table below | |
| splitter_p | 28,175 um2 | 972 fF | tap_share within 1 % | see the table below | |
| booster_n | 18,830 um2 | 962 fF | booster_loop, 45 deg or more | 79.5 / 96.0 / 61.8 deg | 79.7 / 95.8 / 62.0 deg |
| booster_p | 19,754 um2 | 1,011 fF | booster_loop, 45 deg or more | 84.3 / 101.9 / 65.2 deg | 82.3 / 99.4 / 63.5 deg |
| comparator | 5,713 um2 | 232 fF | comparator_trip, 200 ns or less | 40.5 / 40.0 / 42.0 ns | 34.9 / 34.8 / 36.1 ns |
| integrator | 185,232 um2 | 2,078 fF | integrator_loop, 60 deg or more | 81.9 / 82.0 / 72.6 deg | 82.4 / 82.6 / 73.0 deg |
| electrode_monitor | 17,489 um2 | 625 fF | window_high, window_low, 6 to 20 mV | 12.05 / 12.75 / 11.15 mV, 12.15 / 12.85 / 11.35 mV | 12.05 / 12.75 / 11.15 mV, 12.15 / 12.85 / 11.25 mV |

The drawn figures come from `signoff run` on each block's configuration in the
clean-clone CI, the schematic ones from `signoff sim CONFIG BENCH --corner CORNER
--schematic`. Area and wiring capacitance are signoff's figures of the drawn
block.

## Results

The figures below come from `signoff run` in the clean-clone run of `.ci/run`
(empty HOME) at commit 15b86a9 (the same figures at 00465b4, 3a6745b and 02e7419, but for the
sequencer's slack), in
ngspice with the kit's models. The seven
drawn blocks are simulated as their extracted layouts (capacitance only), every
other block from its transistor schematic. Open items are listed in
signoff/pending, which `make test` prints. No row of the specification is
open. The crossings of the ranges, the 300 mismatch samples, the code runs and
the hold runs are in doc/notes/crossings.md, doc/notes/code1-timeout-rate.md,
doc/notes/code-runs.md and doc/notes/hold-runs.md.

| Row | Limit | Figure | Corner | Run |
|---|---|---|---|---|
| Residual charge, full scale, trimmed | within 0.1 nC | -0.011 nC | tt | channel bench, trim 16/16 |
| Residual charge, typical trim held | within 0.3 nC | -0.015 / -0.008 nC | ss_cold / ff_hot | channel bench |
| Residual charge, untrimmed, mismatch, mean +- 3 sigma | within 0.6 nC | -0.140 to +0.128 nC | tt, 2.9 V, 30 samples | mismatch command |
| Anodic phase ended by the comparator | 1 | 1 at every corner | tt, ss_cold, ff_hot | channel bench |
| Anodic phase width | | 98.6 / 98.2 / 98.9 us | tt / ss_cold / ff_hot | channel bench |
| Cathodic charge | | 9.26 / 9.12 / 9.38 nC | tt / ss_cold / ff_hot | channel bench |
| Quiescent current | 120 uA or less | 96 uA (92 / 99 uA at ss_cold / ff_hot) | tt | channel bench |
| Largest gate voltage | | 3.3 / 2.9 / 3.6 V, the rail | tt / ss_cold / ff_hot | channel bench |
| Trip to DAC off, 10 mV step | 200 ns or less | 40.3 / 39.8 / 41.8 ns | tt / ss_cold / ff_hot | trip bench |
| Trip to DAC off, 9.1 mV/us ramp | | 75 / 70 / 81 ns | tt / ss_cold / ff_hot | trip bench |
| Output compliance, current | within 2 % | 2.7e-5 % | ss_cold | compliance bench |
| Output compliance, tap fraction | | 4.2e-5 % | ss_cold | compliance bench |
| Integrator phase margin | 60 deg or more | 82 / 82 / 73 deg | tt / ss_cold / ff_hot | stability command |
| Booster phase margin | 45 deg or more | 80 / 96 / 62 deg | tt / ss_cold / ff_hot | stability command |
| Booster offset sigma | 0.35 mV or less | 0.179 mV (N), 0.254 mV (P) | tt, 2.9 V, 30 samples | mismatch command |
| Splitter tap share error | within 1 % | -0.25 / -0.29 / -0.15 % (N), -0.10 / -0.10 / -0.04 % (P) | tt / ss_cold / ff_hot | split benches, extracted cores |
| Model residual less the transistors' | within 0.05 nC | +0.0019 / -0.0013 / +0.0034 nC | tt / ss_cold / ff_hot | channel bench, model beside the transistors |
| Electrode offset at 5 Hz (stretch) | within 50 mV | -4.82 mV | tt | channel bench, model |
| Sequencer bench failures, unknown outputs after reset | 0, 0 | 0, 0 | | sequencer bench (Icarus) |
| Sequencer cycles started 2 to 4 clocks after a reset longer than the watchdog's timer, failures (a row of the project's own) | 0 | 0 | | sequencer bench (Icarus) |
| Sequencer setup and hold slack, 5 % derate | 0 ns or more | 697.7 ns, 0.282 ns (worst of slow and fast) | | flow command (OpenROAD flow) |
| Sequencer routing and DRC violations | 0 | 0 | | flow command |

The hold mode has rows of the project's own:

| Row | Limit | Figure | Corner | Run |
|---|---|---|---|---|
| Monitor window edges from VREF | 6 to 20 mV | 12.05 / 12.75 / 11.15 mV (upper), 12.15 / 12.85 / 11.35 mV (lower) | tt / ss_cold / ff_hot | monitor bench |
| Monitor window edges, mean +- 3 sigma | 6 to 20 mV | 9.20 to 14.42 mV | tt, 2.9 V, 30 samples | mismatch command |
| Monitor recovery, settling | 8 us or less | 1.41 us (tt), 0.31 us (ss_cold), the worst corners | every corner | monitor bench |
| Monitor current on, off | 10 uA, 50 nA | 6.7 uA, 2.3 nA (worst corner, ff_hot) | every corner | monitor bench |
| Charge into ELEC at a monitor enable edge | within 1 pC | 0.055 pC | ff_hot | monitor bench |
| Hold stage from 14 mV below VREF | inside 20 mV, 2 or more pulses, none wrong, HELD, no FAULT | -12.15 mV, 3 pulses, 0, 1, 0 | tt | hold deck |
| Rest voltage at 5 Hz with insertion, every sample | within 25 mV | -12.84 to +13.74 mV (-33.7 to +39.1 mV without) | tt, 2.9 V, 30 samples | mismatch command, model |
| Rest voltage at 5 Hz with insertion, trimmed | | -4.82 mV (inside the window) | tt | channel bench, model |

`make hold` ran the hold deck from both sides at ss_cold and ff_hot and from
above at tt, and met every hold row (doc/notes/hold-runs.md).

The datasheet (doc/datasheet.md) carries every row with its source and run,
together with the pins, operating conditions, cycle timing, trim procedure and
plots.

The compliance figures are below the simulator's relative tolerance
(1e-4), so they say only that the current moves by less than about 0.01 %
over the range: the regulated cascodes give an output resistance of tens of
gigaohms.

## CPU time

The last clean-clone `.ci/run`, at commit 15b86a9, took 293.5 CPU minutes
(`/usr/bin/time`, user and system, 56.8 minutes of wall time on an otherwise
idle 8-core machine), over the allowance of 200, with 125 own tests passed and
none failed and SIGNOFF PASS on all eight configurations. Its content differs
from 00465b4 only by the sequencer bench's cycles after a long reset and one
planted fault on it, a few seconds each, but that machine ran every bench about
1.5 times slower: the whole-channel corners took 43 to 46 minutes of wall time
against about 28, the hold deck 32 against 20 and each mismatch sample about
2.0 minutes against 1.3, and the monitor bench alone on the idle machine took
14.7 s (schematic, tt) against 9 to 11 s. The run before it, at 00465b4, took
188.9 CPU minutes and 37.3 minutes of wall time, with 125 own tests passed and
none failed. The two runs before that, on the same benches, took 180.2 CPU minutes and 34.8 minutes of wall
time at 02e7419 and 181.3 CPU minutes and 37.8 minutes at 3a6745b. These runs hold
the five new configurations of the drawn blocks (about 7 CPU minutes with their
DRC, LVS and extraction) and every channel bench on the extracted blocks. To
make room, the trip bench stops 3 us after its step (123 s to 97 s at tt), the
channel deck at 303 us and the hold deck at 184 us, and the stability command
runs the boosters' own loop decks, which on the extracted boosters take 163 s
at tt against 429 s for the deck of both polarities. `make test` runs every
configuration at once, but the wall time stays over the 30 minutes aimed at:
the three whole-channel corners take about 28 minutes each, and signoff starts
the hold deck (about 20 minutes) only once the mismatch samples have had their
cores, whatever the order of the benches in the configuration.
The first clean-clone run of this content, at 5a5b2fe, was stopped
after 65 minutes, when the channel bench at ff_hot had crawled for 59 CPU minutes
(doc/notes/channel-start-edge.md); every block configuration had ended in
SIGNOFF PASS. Before the blocks were drawn, the clean-clone CI at 23656af took
196.7 CPU minutes and at b90ef2f 205.1, over the allowance of 200, with the hold
deck stopping at 210 us and the integrator lag deck in the channel bench and in
the model_blocks test. The electrode hold added the hold deck (about 20 CPU
minutes at tt), the monitor bench (10 s a corner), the monitor's block run in
each mismatch sample and channel corner (3 to 7 s) and the model's train with
insertion (1 to 3 s a sample). Before the hold mode, the clean-clone CI at
8daf72e took 156.7 CPU minutes and at 4e8a017 165.6. One content has measured
differently from run to run and from machine to machine: the same benches and
tests took 191.4 (0bd31de) and 208.2 CPU minutes (89d4f9d) on one machine and
179.5 (df036b5) on another. For that reason the whole-channel test at code 1
and the two power-up tests run outside CI, by `make codes` and `make powerup`.
Earlier runs took 172.9 CPU minutes at 0527b99, before the model, the flow and
their faults, and 209.7 at 278d265 with reset_in_gap still in CI.
The figures below marked "in the CI at df036b5" were taken by `/usr/bin/time`
around each simulator call of that run. The other single runs were measured
in the same days:

| Run | Corner | CPU time | Netlist |
|---|---|---|---|
| channel bench with its block runs, after the blocks were drawn | tt | 27.5 min (single run) | seven drawn blocks extracted |
| hold deck, after the blocks were drawn | tt | 19.7 min (single run, stop at 184 us) | seven drawn blocks extracted |
| stability command, after the blocks were drawn | tt | 2.7 min (single run) | seven drawn blocks extracted |
| trip bench, after the blocks were drawn | tt | 1.9 min (single run, stop at 17 us) | seven drawn blocks extracted |
| compliance bench, after the blocks were drawn | ss_cold | 2.8 min (single run) | seven drawn blocks extracted |
| `signoff run` of booster_n, booster_p, comparator, integrator, electrode_monitor | every corner | about 1.2, 2.3, 1.9, 0.5 and 0.7 min | each block extracted |
| channel bench, transistor cycle with its block runs | each corner | 26.9 to 27.7 min (in the CI at df036b5) | extracted splitters |
| mismatch command | tt, 30 samples | 38.0 min, 1.3 min a sample (in the CI at df036b5) | extracted splitters |
| stability command | each corner | 2.5 / 2.6 / 4.3 min at tt / ss_cold / ff_hot (in the CI at df036b5) | extracted splitters |
| trip bench | each corner | 2.2 min (in the CI at df036b5) | extracted splitters |
| compliance bench | ss_cold | 3.6 min (in the CI at df036b5) | extracted splitters |
| split bench | each corner | 0.6 to 0.7 min (N), 0.3 min (P) | extracted |
| block runs of the channel bench (paths and comparator decks) | each corner | about 1.3 min beside the channel run | extracted splitters |
| channel model, one cycle and the 5 Hz train | each corner | 0.1 s and 1.4 to 2.0 s | model |
| sequencer bench | none | about 6 s (five runs, reset_start among them) | RTL in the model |
| flow command | slow and fast Liberty | 3.4 min | routed sequencer |
| `make codes` (outside CI), one code | tt | 16.4 to 17.8 min (four codes at once beside a channel run, at b0c6fd4); 15.5 to 16.9 min three at once at c406f86 | schematic, splitter bus wiring |
| `make powerup` (outside CI) | tt | 8.4 min for both runs (at c406f86) | schematic, splitter bus wiring |
| `make clock-stop-cathodic` (outside CI) | tt | about 18 min (wall, in the CI at d547c8d) | schematic, splitter bus wiring |
| `make clock-stop-anodic` (outside CI) | tt | 18.2 min | schematic, splitter bus wiring |
| `make reset-in-gap` (outside CI) | tt | about 16 min (wall, quiet machine) | schematic, splitter bus wiring |
| `make model-codes` (outside CI) | tt | about 1.3 min | schematic block runs, model |
| hold deck | tt | about 20 min (21.8 min of wall time in the CI at b90ef2f, stop at 210 us) | extracted splitters |
| monitor bench | each corner | 9 to 11 s | schematic |
| lag deck (`make model-codes` only) | tt | about 40 s | schematic |
| `make hold` (outside CI), one run | ss_cold, ff_hot, tt | 20 to 30 min (five at once beside a CI run, at 71027d4) | extracted splitters |
| `make datasheet` (outside CI), electrode sweeps, tests and plots | tt, ss_cold | 9.1 min (4.1 to 4.4 min a sweep) | extracted splitters |

RST_N must be held low for at least 50 us after VDD is in range, because the
supply monitor ignores a reset given during its power-on delay.

## Using it

The project needs the `signoff` command of the chip machine image, together
with ngspice 45 (with d_cosim and Icarus support), Icarus Verilog 13, the
IHP SG13G2 kit under `PDK_ROOT`, and the OpenROAD flow scripts under
`FLOW_HOME` with Yosys, OpenROAD and KLayout. `make datasheet` installs matplotlib from PyPI
into a virtual environment under build/, because the machine's Python has none.
Only a run whose last line is `SIGNOFF PASS` is signed off; `SIGNOFF OPEN`
means that every miss is on the pending list.

Two commands do all the set-up on a fresh machine:

```
make channel    # the whole channel at tt, printing its residual charge
make test       # build from source, own tests, signoff run, pending list
```

Longer runs outside CI, whose results are recorded in doc/notes/:

| Target | Runs |
|---|---|
| `make -j2 crossings` | trip, compliance, stability and channel benches at four crossings of the ranges |
| `make codes` | the whole channel at codes 1, 2, 4, 8 and 16 |
| `make powerup` | the whole channel powered up with VDD first and with VDDD first |
| `make mismatch-code1` | 300 samples of the mismatch command for the code-1 timeout rate |
| `make clock-stop-cathodic` | the whole channel with CLK stopped for 20 us in mid-cathodic |
| `make clock-stop-anodic` | the whole channel with CLK stopped for 2 ms in mid-anodic |
| `make reset-in-gap` | the whole channel with RST_N applied in the interphase gap |
| `make hold` | the hold deck from below the window at ss_cold and ff_hot, and from above it at every corner |
| `make model-codes` | the channel model at every code from 1 to 31 beside the transistor runs |
| `make datasheet` | the generator's tests and the plots of doc/datasheet.md (needs `make model` and `make model-codes`) |

`.ci/run` installs what the project uses and calls `make test`. The last
line of `make test` counts the own tests as `N passed, N failed`.

## Layout of the project

| Folder | Contents |
|---|---|
| circuits/ | one SPICE subcircuit a block; stim_channel.spice is the top level |
| rtl/ | the phase sequencer in SystemVerilog |
| model/ | the real-number model of the channel and its cycle and train testbenches |
| flow/ | the stock OpenROAD flow's configuration and constraints for the sequencer |
| benches/ | ngspice decks and command benches run by `signoff` |
| layout/ | one KLayout script a drawn block, the drawing primitives they share (drawing.py) and the picture generator |
| signoff/ | sign-off configuration, locked limits and the pending list |
| tests/ | own tests: Icarus bench, ngspice decks, measurement checks |
| doc/ | design review table, datasheet and notes on design failures |
