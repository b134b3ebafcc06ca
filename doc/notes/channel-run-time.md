# Channel run time

## What we saw

A full-scale channel run at tt did not finish within 20 minutes. A 15 us window took 200 s, with about 100 time points in every microsecond of the clock, against 5 when the clock was held still.

## Cause

Two things, each enough on its own:

- The deck asked for `tran 20n`, which also caps the time step at 20 ns, so 275 us needed at least 14,000 points.
- Every clock edge passed through a kit buffer at VDDD before the sequencer's input bridge. Its output edge takes a few picoseconds, and after each such edge the step size had to grow back from about 10 ps to the cap, about 50 points an edge.

## Fix

- The deck steps at 200 ns and lets breakpoints and the truncation error set the rest.
- CLK, RST_N, START and CODE feed only the sequencer, so they now reach its input bridges directly with their wire load. The sequencer's outputs still reach the level shifters through kit buffers.
- The bench clock has 50 ns edges, and the channel runs use the KLU solver.

A 15 us window then takes about 110 s. A full run is about 10 CPU minutes at tt, which is still over the 5 minutes planned; the 1,400 devices of the two splitter arrays set most of the cost of each time point.

## Where the time goes now

A profile of the first 140 us of the channel deck at tt (schematic, ngspice `rusage`, 7,406 accepted points, 330 s, 85 % of it in device load at 11,758 equations) shows:

- 0 to 50 us: 1,714 points, most of them in the rail ramp and in one burst of about 500 points, with steps near 0.2 ns, between 30 and 40 us, where the supply monitor's power-on delay ends.
- 50 to 70 us (clock start, reset release, START): 2,095 points.
- 70 to 140 us (cathodic phase): 3,596 points, about 51 a clock cycle, and about 22 after each clock edge, where the step falls to a few picoseconds and grows back.

A sine clock of the same frequency, which has no breakpoints, saved only 15 % of the points, so most of the cost comes from the events at the sequencer's input bridge rather than from the edges of the bench's pulse source. `reltol=1e-3` stops with "timestep too small" during the rail ramp. The run therefore stays at about 10 CPU minutes, twice the 5 minutes planned; this is left open.

## Tolerance of the whole-channel runs

A clean-clone CI run at commit d60e843 took 207 CPU minutes; the four whole-channel own tests
(code_1, reset_in_gap and both clock stops) took about 19 minutes each and the extracted channel
bench about 24 minutes a corner. A time-step trace of two clock cycles in the cathodic phase shows
where the points go: each of the four corners of the bench's clock pulse restarts the step at
0.01 ns to 0.2 ns, and the step then doubles back to 200 ns, about 12 points a corner. A deck
with only the clock source, its 200 ohm and 20 fF, and the sequencer's bridges takes 54 points a
cycle, so this floor is set by the clock and not by the channel.

The tolerance sets how fast the step grows back. The same full-scale cycle at tt (schematic, own
runs in one folder each, no mismatch):

| reltol | residual (nC) | anodic (us) | cathodic (nC) | CPU (min) |
|---|---|---|---|---|
| 1e-4 | -0.011120 | 98.581 | 9.2572 | 16.4 |
| 1e-3 | -0.011165 | 98.576 | 9.2567 | 10.4 |

The residual moves by 0.05 pC, a thousandth of the model-agreement band, but the looser
tolerance does not hold elsewhere. With reltol 1e-3 the extracted channel bench at ff_hot stopped
with "timestep too small" at 31.4 us, where the supply monitor's power-on capacitor passes the
threshold of its first inverter, and the own whole-channel tests with the splitter wiring stopped
at 1 us (node com_n) and at 31.7 us. The whole-channel decks therefore stay at reltol 1e-4.

## The heartbeat's share

The same trace over 88.9 us to 97 us holds two heartbeat edges, in 89 us to 90 us and 93 us to
94 us: those microseconds take about 228 points against about 50 for each microsecond without
an edge. Each edge passes the kit output buffer at VDDD, the watchdog's level_up and its timer
switches, each a transition of a few hundred picoseconds taken in steps of about 10 ps. With the
heartbeat held still (a diagnostic run only, in which the watchdog then stopped the DACs) the
cathodic phase took 62 points a microsecond against 92. A longer timer switch (L 8 um instead of
0.45 um) made the discharge slower and cost more points (3,088 against 2,751 from 70 us to
100 us), so it was not kept. chgtol 1e-13 at reltol 1e-4 stopped at the monitor's power-on trip
(31.8 us) like reltol 1e-3.

## Block decks of the mismatch and stability commands

A mismatch sample's paths deck (tt, 2.9 V, extracted cores, one sample folder of the mismatch
command) takes about 70 s for 1,195 points. The rail ramp and each enable edge take 150 to 180
points, and the rest of the run takes five points a microsecond. With reltol 1e-3 and a 0.5 us
step it took 39 s for 467 points. The steady currents stayed within 1e-5, and the edge charges
moved by a few percent. Each change alone stopped with "timestep too small" at the first enable
edge (node en), so the deck stays as it is.

Each operating point of the booster stability deck fails direct Newton and is found by gmin or
source stepping, at about 55 s each at ff_hot. With `gminsteps=10` the ff_hot run fell from 254 s
to 95 s with the same phase margin, but the ss_cold run rose from 152 s to 195 s. When the deck
took every node voltage of a converged operating point as a nodeset, direct Newton converged in 24
iterations. No short list of nodesets came out of it, so the deck is unchanged.
