# Lag windows of the integrator

## What we saw

A first probe of the integrator's lag ran code 31 and then code 1 in one deck, with the reset closed for 2.5 us between them. At code 1 the integrator came out of reset with OUT - SUM at -1.665 V and stayed there, so the lag read at code 1 was meaningless. The first run of the paths deck with its lag windows then stopped with "no lag reading at code 31", because the last reading fell exactly on the end of the transient, where ngspice's find is out of interval.

The windows then moved out of the paths deck into a deck of their own, which the mismatch command does not run. Its first schedule powered up at code 1 and opened the reset 8 us after the rails, and OUT - SUM again ran to -1.7 V. With power-up at code 31 and the reset opened at code 1 only 4 us or 8 us ahead of the tap, lag_1 at 3.3 V came out 5.2 fC and 1.6 fC below its value with a long lead, and the record was still falling by 0.57 mV/us and 0.21 mV/us when the tap started.

## Cause

In reset at code 1 the 75 pF of unselected units hang on OUT through the reset switch, and the reset loop with its added Miller capacitance settles over several microseconds. SUM was still 83 mV above VREF when the reset opened, and moving SUM back through the feedback unit of 2.5 pF needs more swing than OUT has. The failed reading was caught by the deck's own check, since a failed measure keeps its old value.

After power-up SUM slews towards VREF at about 0.1 V/us and is still 13 mV high 10 us later, even at code 31. Whatever SUM is off VREF when the reset opens at code 1 returns through the unselected units with a time constant of about 4 us, and moves the record on the feedback unit as it goes. That drift has about the lag's own time constant, so the extrapolation over three readings cannot take it apart from the lag. In the paths deck the reset opened 3 us ahead of the code-1 window, and its lag_1 of 95 fC at 3.3 V carried about 8 fC of such drift.

## Fix

The lag deck powers up at code 31, where the reset loop settles fastest, and runs the code-31 window first (reset opened 1 us ahead). The code changes to 1 2 us after the reset closes, and the reset opens 16 us ahead of the code-1 window. A lead of 24 us moves lag_1 by 0.3 fC more. The measure stops the run when the record moves by more than 0.2 fC of the feedback capacitance over the 0.5 us before the tap starts, and the transient runs 0.2 us past the last reading.
