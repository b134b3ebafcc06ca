# Bus resistance in the drawn splitters

The extraction of the drawn cores carries capacitance only, so no simulated figure can show a drop along COM or MAIN. The layout is therefore made immune by its geometry, and this note checks it by hand from the drawn dimensions.

## How a drop moves the split

Each unit is about 213 kOhm (150 mV at 0.705 uA). The booster holds MAIN at TAP, and the DAC draws its current from COM. A main unit whose ends sit a voltage d closer together than the tap's carries d/150 mV less current, so the tap share rises by the mean of d over the main units divided by 150 mV. The limit of 0.05 % therefore allows a mean of 75 uV, or about 0.8 ohm of bus at 92 uA.

## Where the blocks meet the core

| Port | Drawn at | Connection |
|---|---|---|
| COM | TopMetal1 COM strap, over the centre column's COM strip | The DAC feeds COM here, so the strap splits its current evenly to the outer columns |
| MAIN | TopMetal1 MAIN strap, over the centre column's MAIN strip | The booster's main cascode and its MAIN input connect here |
| TAP | Metal5, over the tap unit's own via stack | The booster's TAP input connects here and draws no current. The tap current leaves on Metal5 to the tap cascode beyond this point |

The schematics of the boosters have no separate MAIN sense net, so we did not add a MAIN_SENSE port. The MAIN port itself sits at the electrical centre of the MAIN bus, and the top level must connect the booster there.

## Geometry and resistances

Sheet and via resistances are the high-resistance values of the kit's Magic extraction rules for SG13G2 (section "Device and Parasitic extraction"): 103 mOhm/sq for Metal3 to Metal5, 21 mOhm/sq for TopMetal1, 20 ohm for each of Via1 to Via4 and 4 ohm for TopVia1.

| Element | Drawn | Resistance |
|---|---|---|
| Strip, one COM and one MAIN per column | Metal3 and Metal4 in parallel, 4.0 um wide, 135 um long | 0.034 ohm per 2.6 um row, 1.75 ohm end to end |
| Strap, COM (rows 18 to 21) and MAIN (rows 25 to 28) | TopMetal1, 9.4 um high, 64.4 um (N) or 26.3 um (P) between column strips | 0.144 ohm (N), 0.059 ohm (P) |
| Via field, strip to strap | 152 Via4 and 40 TopVia1 | 0.23 ohm |
| Unit end, every unit | Via1 and Via2 pairs up to the strip | 20 ohm, the same at every unit |
| Tap's extra path to its sense point | Via3 and Via4 pairs | 20 ohm |

## Drops at full scale

At mid trim 131 main units conduct, 46 in each outer column (32.4 uA) and 39 in the centre column (27.5 uA, or 28.2 uA on COM with the tap). The terms below are means over the main units, for splitter_n:

- Strap: only the outer columns' current crosses it, 32.4 uA x 0.144 ohm = 4.7 uV on 92 of 131 units, so 3.3 uV on each of COM and MAIN.
- Via fields: 7.5 uV for the outer columns and 6.3 uV for the centre one, 7.1 uV in the mean on MAIN. On COM the tap shares its column's field (6.5 uV), which leaves 0.7 uV.
- Strips: a strip loaded evenly from one end has a mean drop of IR/3. The long side of each strip (25 rows, 0.85 ohm, 17.6 uA) gives 5 uV and the short side 2.5 uV, about 4 uV in the mean. On COM the tap sits two rows beyond the field and sees about 1 uV of it.

The main units therefore lose 14.4 uV on MAIN and 7 uV on COM, which raises the tap share by 21 uV / 150 mV = +0.014 %. The tap's own 20 ohm lowers its current by 14 uV / 150 mV = 0.009 %, so the net error is +0.005 %. splitter_p has the same strips and fields but a shorter strap (1.4 uV a bus), so its net error is about +0.002 %. The bus term alone stays under a third of the 0.05 % allowed, and at the typical corner (88 mOhm/sq, 9 ohm vias) it is smaller still.

A linear gradient across the array moves the tap and the main branch alike, because the tap unit sits at the array's centroid and the conducting units are placed symmetrically about it. The one exception is the single bit-2 trim unit below the tap, whose mirror position holds a main unit. That moves the centroid of the 131 conducting units by 1/131 of a row pitch.
