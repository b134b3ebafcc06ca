# Trip bench step cap

## What we saw

With the time step capped at 20 ns instead of 5 ns, the trip bench on schematics took 54 s instead of 97 s at tt and gave the same trip_ns (34.91 ns at tt, 34.82 ns at ss_cold). Once the comparator was simulated as its extracted layout, the same deck stopped at 0.75 us with "Timestep too small" at node vref, during the rail ramp.

## Cause

The rail, VREF and the reference current ramp up together in 1 us. With the larger cap the step grows through the ramp until the Newton iteration no longer converges on the extracted comparator's internal nodes.

## Fix

The cap stays at 5 ns. The deck now stops at 17 us, 3 us after OUT steps through SUM, instead of 26 us, since nothing is measured after the trip. That alone took the bench from 123 s to 97 s at tt with the same figures.
