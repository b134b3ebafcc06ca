# Drawn boosters

booster_n and booster_p are drawn by layout/booster.py from the kit's nmosHV, pmosHV, rppd, rhigh, cmim, ptap1 and ntap1 cells, device for device as in circuits/booster_n.spice and circuits/booster_p.spice. `make layout` writes build/layout/booster_n.gds and build/layout/booster_p.gds.

## Floorplan

Both boosters share one floorplan of three rows, each in its own guard ring, with a channel of Metal3 tracks between neighbouring rows.

- The input row holds the enable inverter's device of the pair's type, the bias mirror (XBD, XBT, XBL) and the input pair. For booster_n these are pmosHV in one NWell with an ntap1 ring, for booster_p nmosHV in a ptap1 ring.
- The load row holds the other device of the enable inverter, the clamps XOFF and XPARK, the mirror load, the main cascode XMC and the second stage XS2, which sits at the right end.
- The passive row holds both degeneration resistors, the second stage's degeneration XR2, the zero resistor XRZ and the Miller capacitor XCC. XCC sits at the right end, directly below XS2, and the resistors lie below the mirror load whose sources they carry.
- Every terminal of the input row drops on Metal2 to a track of channel A below it. The load row's gates and drains rise on Metal4 to channel A, and its sources (SA, SB, S2, the rail) and ELEC drop on Metal2 to channel B. The resistors' ends and the capacitor's plates rise on Metal4 to channel B. Since drops and rises use different metals, a channel's verticals never meet, and the script stops if two lines of one metal come closer than 0.6 um.
- X, OUT and (in booster_p) VSS have tracks in both channels, which meet on Metal4 spines right of the rings.
- XCC's top plate leaves through a TopMetal1 tab and TopVia1, its bottom plate through a Metal5 tab, both stepped down to Metal4 above the capacitor.

The mirror load, XMC and XS2 have 10 um fingers and the input pair 25 um (booster_n) or 35 um (booster_p) fingers. Each row's ring runs above and below it, so no device is farther than 18.4 um from a tie.

## Matching

- The input pair is four units in ABBA order, each unit half of XPA or XPB in two fingers, with a one-finger dummy at each end. The dummies' gates, sources and drains are tied to the ring, and LVS drops them.
- The mirror load is four units in ABBA order, each half of XLA or XLB in two fingers.
- The degeneration resistors are drawn as rppd pieces of 1 um by 48 um at a 2 um pitch, 24 pieces each for booster_n (1152 um) and 20 each for booster_p (960 um). The pieces form ABBA groups (A on pieces 0, 3, 4, 7, 8, ...), so both resistors share one centroid. Neighbouring pieces of one resistor join on Metal1, and the jumps over the other resistor run on Metal2, those of A at the bottom and those of B at the top, so all four ends lie at the top.
- XR2 is four rppd pieces of 28.75 um (booster_n) or two of 48 um (booster_p), and XRZ two rhigh pieces of 25 um, each in a meander with both ends at the top.

The kit's LVS merges the series pieces, and every piece is drawn by its PCell at the length it reports.

## Ports

| Port | Layer | Place |
|---|---|---|
| TAP | Metal3 | Channel A track under the pair's A units |
| MAIN | Metal3 | Channel A track under the pair's B units and above XMC |
| VDD, VSS, EN, IB | Metal3 | Left end of their tracks |
| ELEC | Metal3 | Channel B track under XMC |

The splitter's TAP (Metal5) and MAIN (TopMetal1) reach these tracks through via stacks once the channel is assembled.

## Changes to the schematics

None. Every device keeps the size of its schematic. The pair and load devices are drawn as parallel units and the resistors as series pieces, which LVS merges.

## Results

DRC, LVS and extraction come from `signoff run signoff/booster_n.toml` and `signoff run signoff/booster_p.toml`, both ending in SIGNOFF PASS. The drawn margins are those of the same runs, on the extracted boosters (capacitance only), and the schematic ones come from `signoff sim signoff/booster_n.toml loop --schematic --corner CORNER` and likewise for booster_p.

| Check | booster_n | booster_p |
|---|---|---|
| DRC, the kit's KLayout deck | 0 errors | 0 errors |
| LVS | 18 devices and 7 ports match | 18 devices and 7 ports match |
| Area | 18,830 um2 (163.5 by 115.2 um) | 19,754 um2 (158.0 by 125.0 um) |
| Extracted wiring capacitance | 962 fF | 1,011 fF |

| Corner | booster_n drawn | booster_n schematic | booster_p drawn | booster_p schematic |
|---|---|---|---|---|
| tt | 79.54 deg | 79.71 deg | 84.30 deg | 82.31 deg |
| ss_cold | 95.98 deg | 95.84 deg | 101.94 deg | 99.43 deg |
| ff_hot | 61.85 deg | 61.96 deg | 65.16 deg | 63.46 deg |

The row booster_loop needs 45 deg or more. Each figure is the worse of full scale and code 1.

About 359 fF (booster_n) and 301 fF (booster_p) of the wiring capacitance lie on the resistor bodies, each on a net of its own, and 89 fF to 140 fF on each of TAP, MAIN and D under the gates of the pair and the load. The design note "Extracted capacitance of the drawn boosters" gives the cause and the part of booster_p's higher margin that these capacitances explain.

## Bench

The loop benches (benches/loop_booster_n.sp and benches/loop_booster_p.sp) hold one polarity each, and the channel's stability command runs the same two decks. The bias, DAC, splitter and integrator stay schematic, the loop is broken at the booster's TAP input, and benches/loop_measure.inc prints the worse phase margin of full scale and code 1 as pm_deg. It also fails when the operating point has not settled, when UPPER does not follow the code, and when there is no unity-gain crossing. At tt the booster_n deck took about 30 CPU seconds on the extracted netlist and the booster_p deck about 55 CPU seconds, against 20 seconds for either schematic. The reason is given in the design note "Loop bench of the drawn boosters".

## In the channel

The channel's configuration simulates both boosters as their extracted layouts in every bench, and its stability command runs the same two loop decks. It gave a worst booster margin of 79.55, 95.99 and 61.86 deg at tt, ss_cold and ff_hot, in the clean-clone CI whose commit the README names. Mismatch samples take their booster offsets from the extracted boosters too.

## Picture

![booster_n](booster_n.png)

![booster_p](booster_p.png)

Both pictures were made by `make layout-png` (layout/picture.py with the kit's layer properties, texts hidden) from the GDS of `make layout` at the same commit.
