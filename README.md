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
        clock stops, and a flag that raises FAULT for that cycle
```

The splitter_n and splitter_p cores are drawn in common centroid from the
kit's device cells by layout/splitter.py (`make layout`, GDS never
committed) and simulated after extraction; see doc/splitter_layout.md.

## Results

The figures below come from the transistor schematics, simulated in ngspice
by `signoff run` in a test run of `.ci/run` on a fresh clone with an empty
HOME, with the kit's models, on the first-cut boosters before the splitter
cores were drawn. They have not yet been renewed on the present design
(redesigned boosters, clock watchdog, extracted splitters); the single runs
made on it so far are in doc/notes/code1-timeout-rate.md,
doc/notes/booster-offset.md and doc/splitter_layout.md. Rows still open are listed
in signoff/pending, which `make test` prints.

| Row | Limit | Figure | Corner | Run |
|---|---|---|---|---|
| Residual charge, full scale, trimmed | within 0.1 nC | +0.016 nC | tt | channel bench, trim 16/16 |
| Residual charge, typical trim held | within 0.3 nC | +0.014 / +0.016 nC | ss_cold / ff_hot | channel bench |
| Anodic phase ended by the comparator | 1 | 1 at every corner | tt, ss_cold, ff_hot | channel bench |
| Anodic phase width | | 98.8 / 98.5 / 99.2 us | tt / ss_cold / ff_hot | channel bench |
| Cathodic charge | | 9.26 / 9.12 / 9.38 nC | tt / ss_cold / ff_hot | channel bench |
| Quiescent current | 120 uA or less | 94 uA (90 / 96 uA at ss_cold / ff_hot) | tt | channel bench |
| Largest gate voltage | | 3.3 / 2.9 / 3.6 V, the rail | tt / ss_cold / ff_hot | channel bench |
| Trip to DAC off, 10 mV step | 200 ns or less | 34.9 / 34.8 / 36.1 ns | tt / ss_cold / ff_hot | trip bench |
| Trip to DAC off, 9.1 mV/us ramp | | 63 / 59 / 68 ns | tt / ss_cold / ff_hot | trip bench |
| Output compliance, current | within 2 % | 7e-6 % | ss_cold | compliance bench |
| Output compliance, tap fraction | | 4e-5 % | ss_cold | compliance bench |
| Integrator phase margin | 60 deg or more | 82 / 83 / 73 deg | tt / ss_cold / ff_hot | stability command |
| Booster phase margin | 45 deg or more | 63 / 70 / 56 deg | tt / ss_cold / ff_hot | stability command |

The compliance figures are below the simulator's relative tolerance
(1e-4), so they say only that the current moves by less than about 0.01 %
over the range: the regulated cascodes give an output resistance of tens of
gigaohms.

CPU time of each bench at one corner, from `/usr/bin/time` around
`signoff sim` or the own test, measured while other runs shared the machine
(so they run high):

| Run | Corner | CPU time | Netlist |
|---|---|---|---|
| channel bench | tt | 24.7 min | extracted splitters, first-cut watchdog absent |
| trip bench | tt | 3.7 min | extracted splitters |
| stability command | ss_cold / ff_hot | 9.6 / 5.1 min | schematic |
| compliance bench | ss_cold | 5.8 min | schematic |
| mismatch command | tt, one sample | 1.2 to 2 min | schematic |
| split bench | tt | 1.1 min (N), 0.8 min (P) | extracted |
| own test code_1 | tt | 46.7 min | schematic splitters, watchdog |
| own test clock_stop_cathodic | tt | 46.6 min | schematic splitters, watchdog |
| own test cap_array | tt | 2.4 min | schematic |

The total CPU time of `.ci/run` on the present design has not been
measured yet. From the figures above it is likely above the 200 CPU
minutes allowed: three channel corners, thirty mismatch samples and four
whole-channel own tests dominate it. This is listed in signoff/pending.

RST_N must be held low for at least 50 us after VDD is in range, because the
supply monitor ignores a reset given during its power-on delay.

## Using it

The project needs the `signoff` command of the chip machine image, together
with ngspice 45 (with d_cosim and Icarus support), Icarus Verilog 13 and the
IHP SG13G2 kit under `PDK_ROOT`. Only a run whose last line is `SIGNOFF PASS`
is signed off; `SIGNOFF OPEN` means that every miss is on the pending list.

Two commands do all the set-up on a fresh machine:

```
make channel    # the whole channel at tt, printing its residual charge
make test       # build from source, own tests, signoff run, pending list
```

Longer runs outside CI, whose results are recorded in doc/notes/:

| Target | Runs |
|---|---|
| `make -j2 crossings` | trip, compliance, stability and channel benches at four crossings of the ranges |
| `make codes` | the whole channel at codes 2, 4, 8 and 16 |
| `make mismatch-code1` | 300 samples of the mismatch command for the code-1 timeout rate |
| `make clock-stop-anodic` | the whole channel with CLK stopped for 2 ms in mid-anodic |

`.ci/run` installs what the project uses and calls `make test`. The last
line of `make test` counts the own tests as `N passed, N failed`.

## Layout of the project

| Folder | Contents |
|---|---|
| circuits/ | one SPICE subcircuit a block; stim_channel.spice is the top level |
| rtl/ | the phase sequencer in SystemVerilog |
| benches/ | ngspice decks and command benches run by `signoff` |
| layout/ | the KLayout script that draws the splitter cores, and its picture generator |
| signoff/ | sign-off configuration, locked limits and the pending list |
| tests/ | own tests: Icarus bench, ngspice decks, measurement checks |
| doc/ | design review table, datasheet and notes on design failures |
