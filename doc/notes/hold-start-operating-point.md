# Hold deck start voltage by initial condition

## What we saw

The first `make hold` runs set the start voltage of C_H with `.ic v(ech)`. From below the window
(-14 mV) every corner ran. From above it (+14 mV) at tt and ss_cold the operating point at time
zero failed (dynamic gmin, true gmin and source stepping), ngspice fell back to a transient
operating point, and the hold bench rejected both runs. The stage itself had run in them (four
sink pulses at tt, HELD high), but a transient operating point can leave latches undecided, so
their figures do not count.

## Cause

At time zero every rail is still at 0 V, and the initial condition pulls ELEC above VSS through
R_S and the channel's output devices, which are unbiased there. The solver found no consistent
point for a positive ELEC at those two corners.

## Fix

The deck now charges C_H with a bench current across it, from 20 us to 41 us of the power-up,
while the channel idles in reset. The operating point at time zero is the plain one of every other
channel deck, and the deck prints the start voltage it reached (hold_start_mv).
