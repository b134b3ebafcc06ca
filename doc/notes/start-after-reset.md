# FAULT on a good cycle started soon after a long reset

## What we saw

With the clock running, RST_N held low for longer than the clock watchdog's timer (about 8 us; the 50 us power-on reset is one such reset) and START raised 3 us after RST_N rose, FAULT rose 4.9 us after START and stayed high, although the comparator ended the anodic phase and the clock never stopped. The whole channel at tt and ss_cold, code 31, trim 16/16, with START 38 us after RST_N, left FAULT low. The channel bench, whose START comes 4.6 us after RST_N, passed by a single clock.

## Cause

The sequencer clears its heartbeat counter while a reset is held in IDLE (heartbeat-start.md), so the heartbeat stays low and the watchdog's timer runs out under any reset longer than about 8 us. Its stop clears only at the heartbeat's next edge, which comes six rising edges after RST_N rises: two for the reset synchroniser and four for the count. A START taken on the third to fifth edge opened the integrator reset one to three clocks before that heartbeat edge. The watchdog's stop flag is held clear only while the integrator reset is closed, so it set at once, and the sequencer raises FAULT when it sees the flag outside IDLE.

The sequencer bench around the model showed it once it ran such cycles (scenarios reset_start, row logic_start_after_reset): with START 2, 3 and 4 clocks after a reset of 20 us or 52 us, and 3 clocks after a power-on reset of 52 us, 14 of its 32 checks failed. With START 4 clocks after, the integrator reset opened on the edge that raised the heartbeat, a race that the model resolves in the right order but the transistors need not.

## First attempt: LOAD waits for the heartbeat

LOAD held the code until the heartbeat had first risen after a reset in IDLE, so the integrator reset opened one clock after that rise. Every reset case passed, but the bench's cycle of code 12 started on the first clocks after a 20 us clock stop in IDLE now raised FAULT. The wait had moved the later cycles against the heartbeat's count: the clock stop in IDLE leaves the watchdog reporting a stop until the heartbeat's next edge, up to four clocks after the clock returns, and that case had passed before only because of the heartbeat's phase at START. With a stop at each of the heartbeat's eight phases, the sequencer as it stood failed at two of them.

## Fix

The heartbeat toggles on the edge that takes START and restarts its count there. The watchdog therefore sees an edge one clock before the integrator reset opens, however long a reset held the heartbeat or the clock stood still in IDLE, and LOAD still lasts one clock. A START taken on the edge where the heartbeat would have toggled anyway sees no change, so the channel bench's timing is as before. The transistor watchdog's stop clears within 21 ns of a heartbeat edge at its input (own tests clock_watchdog_tt, _ss_cold and _ff_hot, run on this change: enables back on 12.0 / 20.8 / 4.8 ns after a rising edge and 8.4 / 12.6 / 6.4 ns after a falling one at tt / ss_cold / ff_hot), well inside that clock.

The sequencer bench's reset_start scenarios and its clock stop in IDLE at each of the eight phases of the heartbeat all pass (`signoff sim signoff/stim.toml sequencer --corner tt`), and a START 1 clock after RST_N rises is still ignored, because RST_N reaches the state machine two rising edges after it rises. The planted fault heartbeat_not_toggled_at_start takes the toggle away and must fail row logic_start_after_reset.
