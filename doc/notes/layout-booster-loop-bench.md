# Loop bench of the drawn boosters

## What we saw

- The first loop deck failed at code 1 with "UPPER not at the code of this case", on the schematic as well, and left a file named v(vdd) in its run folder.
- On the extracted booster_p, every operating point of the loop deck (two per AC run plus the explicit one) fails dynamic and true gmin stepping and is only found by source stepping. The deck then takes about 55 CPU seconds at tt, against 19 seconds on the schematic and about 30 seconds on the extracted booster_n.

## Cause

- In an ngspice control block a `>` in a `let` line is an output redirection, so `let upper_ok = v(upper) > v(vdd) / 2` wrote v(upper) to a file and never compared.
- The cause of the slow operating point of the extracted booster_p was not found. It does not come from the floating resistor-body nets (the deck without their capacitors is as slow), from the nodesets (as slow without them), nor from the resistor chains' inner nodes starting at 0 V (slower with nodesets on them). More Newton iterations (itl1=500) and the sparse solver in place of KLU were no faster.

## Fix

- The code check compares inside `if` statements, where `<` and `>` compare.
- The slow operating point stays. The booster_p bench is still within about a CPU minute a corner at tt.
