# Lag windows of the paths deck

## What we saw

A first probe of the integrator's lag ran code 31 and then code 1 in one deck, with the reset closed for 2.5 us between them. At code 1 the integrator came out of reset with OUT - SUM at -1.665 V and stayed there, so the lag read at code 1 was meaningless. The first run of the paths deck with its lag windows then stopped with "no lag reading at code 31", because the last reading fell exactly on the end of the transient, where ngspice's find is out of interval.

## Cause

In reset at code 1 the 75 pF of unselected units hang on OUT through the reset switch, and the reset loop with its added Miller capacitance settles over several microseconds. SUM was still 83 mV above VREF when the reset opened, and moving SUM back through the feedback unit of 2.5 pF needs more swing than OUT has. The failed reading was caught by the deck's own check, since a failed measure keeps its old value.

## Fix

The deck's lag window at code 1 follows the code-1 window, in which the reset has been closed for 24 us with both taps balanced, and the code-31 window follows it, where the reset loop is fast. The transient runs 0.2 us past the last reading.
