# Capacitor probes on the extracted integrator

## What we saw

With the integrator's layout key in the channel's configuration, every sample of the mismatch command and the block runs of the channel bench failed at once. The paths deck stopped with "no such device or model name c.xint.xc0_0.c1" where it reads the array's capacitance.

## Cause

The paths and lag measurements summed the capacitance of the selected units by their schematic names (XC0_0 to XC4_15). The extracted netlist numbers its devices instead (X2, X94 and so on), so none of those names exists there.

## Fix

benches/array_units.py reads the netlist in use, takes the cap_cmim instances from SUM to BP0 to BP4 in the integrator's own body, checks that bit k has 2^k of them, and writes array_units.inc with the probe lists array_1 and array_31. The block runs write it from the netlist that signoff hands them, and model_blocks and `make model-codes` from the schematic. Both measurements now sum the lists. Its tests read the schematic, a netlist in the extracted form, and three that must fail (a unit on the wrong bit, a unit on no bit, no integrator).
