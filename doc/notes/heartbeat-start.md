# Heartbeat that never started in the channel runs

## What we saw

In the first whole-channel runs with the heartbeat, both clock-stop tests ended with BUSY and FAULT high and no cathodic phase. The heartbeat stayed low for the whole run, so the watchdog held both enables off from its first trip during power-up.

## Cause

In the channel decks por_n is low from time zero, and d_cosim passes on no change made at time zero, so the sequencer's asynchronous clear never reaches Icarus. The state register still resolves on the first clock edges under RST_N, but the heartbeat counter only counted up from an unknown value and stayed unknown, which the output bridge presents as low. The Icarus bench and the d_cosim smoke test both apply a real por_n edge and passed.

The integrator reset also read open from the monitor's release at 32 us until the first clock, for the same reason, and the watchdog set its flag then. The flag cleared when the first clock closed the reset, well before START.

## Fix

The heartbeat counter is also cleared while a reset is held in IDLE. Every bench holds RST_N low while the clock starts, so the count is known before START. A reset held in a later state leaves the heartbeat running, because the anodic phase must still finish under it.
