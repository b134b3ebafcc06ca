# Extracted capacitance of the drawn boosters

## What we saw

- The drawn booster_p has 1.7 to 2.5 deg more loop margin than its schematic (84.30 against 82.31 deg at tt), while booster_n moves by less than 0.2 deg.
- In the extraction of booster_n, TAP and MAIN each carry about 97 fF to VDD and D about 93 fF to VSS, far more than their tracks explain. In booster_p the same nets carry 134 fF, 140 fF and 89 fF.
- The extraction holds one net without devices for every resistor piece (54 in booster_n, 44 in booster_p), each with 6.6 to 6.8 fF to VSS.

## Cause

- Magic gives the gate net of an sg13_hv device a capacitance to the bulk in proportion to its whole gate area, on top of the model's own gate capacitance. A probe with one nmosHV of 10 um by 10 um had 10.5 fF from gate to bulk after extraction, and one of 10 um by 1 um had 1.1 fF, about 0.1 fF/um2 in both. The gates on TAP, MAIN and D cover 800 to 1400 um2 a net.
- Magic puts each rppd or rhigh piece's body capacitance on a floating net of its own, so it is missing from SA, SB, S2 and the pieces' inner nodes.
- Removing the three gate-area capacitors (TAP, MAIN and D) from the extracted booster_p gives 83.27 deg at tt, so they account for about half of the higher margin. The rest has not been traced further.

## Fix

None in the layout. The row is judged on the extraction as it stands, and it holds at ff_hot with 16.8 deg (booster_n) and 20.2 deg (booster_p) to spare. The floating body nets cost nothing in simulation, since the decks carry a shunt conductance.
