# Channel bench crawling at ff_hot

## What we saw

In the first clean-clone CI with every drawn block extracted, the channel bench at tt and ss_cold took about 27 CPU minutes each, as before, but at ff_hot the transistor run was still going after 59 CPU minutes and the CI was stopped. A run of the same prepared deck to 70 us showed the time step fall to about 1.4 ps at 65.05 us and stay there for several hundred steps.

## Cause

The bench raised START at 65.0 us, the instant the clock's falling edge began (50 ns edges, falling at every whole microsecond), so both pin edges and both input bridges of the sequencer moved together. With every drawn block extracted at ff_hot the step control then lost its way after the edge. Each of four runs with one drawn block put back to its schematic (boosters, comparator, integrator or monitor) passed 70 us in about 4,250 points, so no single block causes it. The bench also broke the pin timing of the datasheet, which lets START change only from 10 ns to 300 ns after a rising edge.

## Fix

START rises at 64.6 us, 100 ns after the rising edge at 64.5 us. The sequencer still takes it at the rising edge of 65.5 us, so the cycle keeps its timing. The same prepared deck with START at 64.6 us or 64.7 us passed 70 us in about 4,280 points at ff_hot. RST_N still rises at 60 us with a falling clock edge, because it must stay low until 50 us after VDD is in range at ss_cold, and that edge has given no trouble.
