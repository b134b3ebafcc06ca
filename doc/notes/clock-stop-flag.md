# Clock-stop flag cleared before the sequencer saw it

## What we saw

In the Icarus sequencer bench, a clock stopped two edges after the latch had cleared ended the cycle with FAULT low, although the stop came while the integrator reset was open and the watchdog had set its flag.

## Cause

The watchdog clears its flag when the integrator reset closes, so that a clock stopped between cycles is never flagged. The latch return and the flag pass through equal two-flop synchronisers, but the latch had cleared before the stop and the flag was set during it, so the latch was two edges ahead. On the first edge after the stop the sequencer entered DONE and closed the reset. The flag had been caught by the first flop on that edge, but DONE lasted one clock and the sequencer was back in IDLE, where the flag is ignored, when the second flop showed it.

## Fix

DONE lasts two clocks and the flag raises FAULT in every state but IDLE. A flag caught on the edge that closes the reset reaches the state machine in the second clock of DONE, before BUSY falls. The bench keeps the case ("stop with DONE on the next edge"), which fails with a one-clock DONE, and a stop one edge later, after the reset has closed, which must leave FAULT low.
