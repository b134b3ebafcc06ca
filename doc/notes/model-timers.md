# Comparator timers in Icarus

## What we saw

The first plan for the comparator crossing and the latch delay forked a timer from an automatic task with join_none and a generation number. In a short Icarus test, two calls with delays of 10.5 ns and 20.25 ns both fired at 20.25 ns and both saw the second call's arguments.

## Cause

Icarus 13 shares the automatic variables of the task among the forked threads, so a later call overwrites the arguments of a timer that is still waiting.

## Fix

Each timer is one always block that waits in a named block for a time held in a module variable. A new plan triggers an event whose process disables the named block, and the timer starts again from the new time. The clock watchdog uses the same form, restarted by each heartbeat edge.
