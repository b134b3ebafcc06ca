# Monitor bench run time and convergence

## What we saw

- The first monitor bench took 3 CPU minutes at tt. A profile showed about 28 Newton iterations per time point, and about 40 points per microsecond even while the monitor was off and nothing moved.
- Single points of the window sweep failed every stepping method. With KLU this happened near an edge in 2 of 16 mismatch samples, and with Sparse in 3 of 30.
- With two sweeps (up, then down) the down sweep's first point, solved afresh at VREF + 30 mV, failed in mismatch sample 6. With the whole supply monitor as the PB source, the first point failed in sample 13, and later at nominal tt in the monitor bench.
- Without KLU, the transient stopped at tt with "timestep too small" and "trouble with node vref" at the first enable, with a 50 fF wire load on VREF.

## Cause

- KLU. With the 1.3 Sparse solver the same 30 us of off state took 3 s instead of 45 s. With only the ABOVE comparator in the cell KLU was fast as well. Putting ELEC on the other gate of the pair was enough to make it slow, so we take this as KLU's pivoting on the high-impedance nodes of an unpowered comparator.
- A sweep point at an edge sits in the middle of a gain of some 10^5 from ELEC to the output, and a fresh operating point at such a point needs a path to ground at every node.
- The supply monitor's latches and power-on logic make the operating point from zero bistable. The monitor only needs its PB branch.
- The stop at the enable edge depended on small changes (the wire load, rshunt, the integration method). We found no single cause.

## Fix

- The monitor bench runs on Sparse (about 10 to 15 CPU seconds a corner). The mismatch monitor deck, which runs only DC, stays on KLU (about 4 CPU seconds).
- Both decks set rshunt=1e12. It adds under 1 nA to the off current.
- One sweep takes ELEC from VREF - 30 mV to VREF + 30 mV and back (a triangle of vsweep), so only its first point is solved afresh.
- Both decks take PB from the supply monitor's own PB branch (its 0.25 uA unit from IMON over its rppd reference, into the PMOS diode), drawn with the same kit devices and sizes. The bias cell itself is unchanged.
- The VREF wire load is 150 fF, the estimate the channel uses for VREF. With that, 30 of 30 mismatch samples and the five corners of the monitor bench ran without a transient operating point or a stop.
