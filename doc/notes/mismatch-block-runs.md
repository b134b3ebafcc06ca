# Mismatch block runs

## Operating points of the enabled paths

We first took the output paths of both polarities from two DC operating points, at code 31 and at code 1, with the nodesets of the stability bench. With the kit's mismatch on, the code-31 point needed source stepping after both gmin methods failed, and the two points took 133 CPU seconds for one sample. A DC sweep of the code bits from code 1 to code 31 took longer still.

The paths deck is now a transient. The rails ramp up from 0 V with both paths off, so the first point is trivial, and the paths are enabled at each code in turn. One sample takes about 70 CPU seconds, and the same run also gives the charge that each edge carries.

## Read windows and the time step

With a 1 us step limit the settling check failed with "out of interval" on a 1 us read window, because no time point fell inside it. The deck steps at 0.2 us, which was also the fastest of the three limits we tried (76, 81 and 101 CPU seconds for 0.2, 0.5 and 1 us on one sample).

## Idle time before the first enable

The electrode charge of the N turn-on edge at code 31 came out at -91 pC when the paths were enabled 3 us after the rails, -43 pC at 5 us and -37 pC at 10 us and 20 us. The DAC bias lines carry 10 pF each and are still charging from 3 uA during the first microseconds. The first enable is therefore at 10 us, which matches the long idle that the channel has between cycles to within 1 pC.

## Comparator offset sweep

The first DC sweep of OUT - SUM ran upward from -15 mV, and in seed 1 one of its points failed every stepping method. Run downward from +15 mV, from the state in which the transient also starts, the same seed converged at every point. Near the trip point, where the comparator's gain is highest, one point can still need ngspice's transient operating point (seed 30 of the first 30-sample run). We accept that inside the sweep, because the sweep checks that TRIP rises through it and crosses half the rail once. In the first 30-sample run the transient that follows the sweep also started from a transient operating point in seed 30, with OUT 50 mV above SUM and the rails at full value. The rails, VREF and IREF of the comparator deck now each have a DC part for the sweep and a ramp from 0 V, and the DC parts are set to zero before the transient, so it starts from a trivial point. The command fails a sample on any transient operating point outside the sweep.
