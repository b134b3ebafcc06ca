# Clock watchdog fed with CLK slowed the channel runs

## What we saw

The first clock watchdog took CLK through its own level_up and emptied one timer on each clock level. Its whole-channel stop tests at tt had reached only 68 us after 12 minutes, and would have passed the 30-minute limit of an own test several times over.

## Cause

Every clock edge switched the level_up, the clock inversion and a timer, and each of these transitions needs its own burst of short time steps. All runs below are schematic runs at tt with no mismatch, on a machine shared with other runs.

| Run | Time points |
|---|---|
| Watchdog block test, level_up-fed, clock running | about 180 per us |
| The same, CLK driving the timer switches at VDDD level | about 93 per us |
| The same, watchdog input held still (bench clock only) | about 26 per us |
| Channel 0 to 75 us, watchdog on CLK at VDDD level | 7,187 points, 761 s |
| Channel 0 to 75 us, watchdog input held still | 4,203 points, 441 s |

In the cathodic phase the channel took about 170 points per us against 53 without the watchdog, so a full cycle would have cost about three times as much.

## Fix

The sequencer gives a heartbeat, CLK divided by 8, and the watchdog takes it through its own level_up. Its timers are 1.5 pF, so they trip about 8.1 us after the last heartbeat edge at every corner, which is 4 us to 8 us after the last CLK edge. A timer charges for at most 4 us between edges, about half of its threshold. The watchdog now switches once every 4 us rather than twice every microsecond.
