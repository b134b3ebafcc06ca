# Monitor sweep on the extracted monitor

## What we saw

In a mismatch run of 30 samples with every drawn block extracted, the monitor's window sweep failed in sample 3. Dynamic and true gmin stepping failed at the first operating point, source stepping stalled, and the transient fallback stopped with "timestep too small". The other 29 samples converged, most of them only by source stepping.

## Cause

The sweep's deck used the KLU solver. With the extracted monitor, whose threshold resistors are 16 segments with their own inner nets and whose rppd bodies carry capacitance to nets of their own, KLU reported a singular matrix at the first Newton step and did not recover in that sample. The same deck on the default Sparse solver converged at once.

## Fix

The sweep uses the default solver. In samples 1, 2, 10 and 20 the window edges moved by 0.0003 mV or less, and sample 3 gave 11.95 mV for the upper edge.

The same mismatch run also tried the paths deck at reltol 5e-4, which took 25 % less time per sample, but three of 30 samples stopped with "timestep too small" at the enable edge, so the paths deck stays at 1e-4.
