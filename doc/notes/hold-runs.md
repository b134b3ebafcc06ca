# Hold stage at every corner, from both sides

The hold deck runs the whole channel on transistors (extracted splitter cores, every other block
from its schematic) through one hold stage started by a code-0 START with INSERT_EN high. CI runs
it at tt from 14 mV below VREF. `make hold` runs the rest, outside CI because each run costs about
20 to 30 CPU minutes. The last run was at commit 71027d4, with C_H charged to +-14 mV by the deck's
bench current and the stop moved to 260 us.

| Corner | Start | Pulses | Wrong polarity | End of stage | Final | HELD | FAULT |
|---|---|---|---|---|---|---|---|
| ss_cold | -14.0 mV | 2 source | 0 | 143.5 us | -12.78 mV | 1 | 0 |
| ff_hot | -14.0 mV | 5 source | 0 | 239.6 us | -10.88 mV | 1 | 0 |
| tt | +14.0 mV | 4 sink | 0 | 207.5 us | +11.49 mV | 1 | 0 |
| ss_cold | +14.0 mV | 2 sink | 0 | 143.5 us | +12.76 mV | 1 | 0 |
| ff_hot | +14.0 mV | 5 sink | 0 | 239.5 us | +10.81 mV | 1 | 0 |

Every run met all five hold rows. The number of pulses follows the window edges of the monitor
bench (12.8 mV at ss_cold, 12.1 mV at tt, 11.2 mV at ff_hot) and a step of about 0.6 mV a
pulse, and each stage ended at the first sample inside the window. No sample read a stale
output after a pulse, so the 10 clocks of recovery hold at every corner.

An earlier run set the start voltage by an initial condition, and the two runs from above at tt
and ss_cold were rejected for a failed operating point (see the note on the hold deck's start
voltage). The three runs from below in that set gave the same pulses and final voltages within
0.01 mV.
