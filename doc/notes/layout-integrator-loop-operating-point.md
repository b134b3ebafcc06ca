# Operating point of the extracted integrator's loop

## What we saw

The loop deck on the first extracted integrator gave no figure at tt. At code 1 with OUT at VREF + 0.9 V, gmin stepping and source stepping failed, the operating point fell back to a transient one, and the loop gain never crossed unity. At code 31 the operating point also fell back, and gave a margin of 96.3 degrees where the converged point gives 96.9. The schematic passed the same deck, though it needed source stepping in four of the six cases.

## Cause

The extraction leaves the body of each poly resistor (XRV, XRZ, XRZR) as a net of its own, joined to the rest only by capacitance, and signoff ties each such net to ground through 1 POhm. We take those nodes to be the main cause, because they leave the Newton matrix close to singular, and the loop, closed at DC through the 1 GH inductor, converges only from a good start. The fresh operating point at code 1 converged when pre_layout was set back to 1, or when the wiring capacitors and the body nets' resistors were both removed, but not when only the resistors were removed. The failure is therefore one of convergence and not of the circuit.

## Fix

The stability deck of the integrator sets `rshunt=1e13`, 10 TOhm from every node to ground. The operating point then converges by dynamic gmin stepping in all six cases at every corner, and no case falls back to a transient point. The shunt draws under 0.4 pA at 3.6 V and moves no margin measurably, since the loops cross unity above 38 kHz. On the linear stand-ins of the stability tests the deck gives 73.70 and 61.75 degrees against 73.71 and 61.77. The channel's configuration and the integrator's own run the same deck.
