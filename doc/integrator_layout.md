# Drawn integrator

The integrator is drawn by layout/integrator.py from the kit's cmim, nmosHV, pmosHV, rppd, rhigh, ptap1 and ntap1 cells, device for device as in circuits/integrator.spice. `make layout` writes build/layout/integrator.gds, and `make signoff` builds it first.

## Floorplan

The capacitor array sits on top, one band of Metal3 tracks runs below it, the transistors and resistors sit on both sides of that band, and the compensation capacitors form a row at the bottom.

- The array holds 63 cmim cells of 40.77 um in 9 columns and 7 rows, at a pitch of 50 um by 44 um. The 31 units of the code bits fill the inner 7 by 5 cells without their four corners. Those corners and the outer ring are dummies.
- Each unit's bottom plate (Metal5) has a tab at its lower left into the channel on its left, where a via pair drops it onto the Metal4 line of its bit. Every channel carries one line for each net in the column to its right, at 1.3 um pitch, and the lines run down to the tracks.
- The top plates are joined on TopMetal1 by bridges, 4 um wide, across the channels and the row gaps between neighbouring active units. SUM leaves the mesh on the bridge of the centre row, in the centre channel's farthest slot, and runs down on Metal4 to its track.
- The dummies have both plates on VSS. A TopMetal1 tab takes each dummy's top plate down onto its own bottom-plate tab, which lands on the channel's VSS line. LVS drops them as shorted devices.
- The track band has 30 Metal3 tracks at 0.8 um pitch. PMOS groups sit above it and NMOS groups and the resistors below it, and no two groups share x, so every source, drain, gate and resistor end drops on Metal2 straight to its net's track.
- Groups from left to right: the three resistors, laid along the row (XRV, XRZ, XRZR), the bias mirror (XMB, XMT, XMS), the OTA loads and output stage (XM3, XM4, XM6, XSC), the input pair with the RST inverter's NMOS and XSN, then XIRP and XSP, and finally the bit switches and bit inverters, NMOS and then PMOS.
- The array's lines end on the upper tracks (BP0 to BP4, VSS, SUM), and the compensation capacitors' lines rise from below to the lower tracks (OUT, NZ, NY), so no two Metal4 lines overlap. The script stops if they would.
- Each PMOS group has its own NWell with an ntap strip along its top, and one ptap ring surrounds all groups. The kit's latch-up rules (LU.a and the rest of that group) report no violation.
- The compensation capacitors XCC (45 um) and XCCR_0 to XCCR_3 (55 um each) sit in a row below the ring. The bottom plates (OUT) and the top plates (NZ, NY) each reach their track through a Metal4 line.

## Matching

- Every code bit is point-symmetric about the centre unit, which is bit 0, and mirror-symmetric about both axes, so each bit's centroid is the array's centre.
- A ring of dummies surrounds the 7 by 5 core, so every active unit sees the same neighbours on all sides.
- The input pair is split into halves of 5 um, drawn in the order XM1 XM2 XM2 XM1 between two shorted dummies of the same size.
- The reset switches XSN and XSP sit directly below the array's SUM line, so the SUM track stays short (39 um from the pair's gate to XSP).
- The bias mirror's devices are drawn side by side as multi-finger devices and are not interdigitated.

The array plan, top row first (D is a dummy, a digit is the unit's code bit):

```
D D D D D D D D D
D D 4 4 3 4 4 D D
D 4 4 2 3 2 4 4 D
D 3 3 1 0 1 3 3 D
D 4 4 2 3 2 4 4 D
D D 4 4 3 4 4 D D
D D D D D D D D D
```

## Ports

| Port | Layer | Place |
|---|---|---|
| VDD, VSS, VREF, SUM, OUT, RST, B0 to B4, IB | Metal3 | Left end of each port's track in the band below the array |

## Changes to the schematic

- The estimated wire loads XW0 to XW4, XWS and XWO are removed, since the extraction now carries them.
- The 18 pF reset capacitor XCCR is four units of 55 um (XCCR_0 to XCCR_3), since one MIM may not exceed 5625 um2 (MIM.g). The design note "MIM area limit on the reset capacitor" has the details.
- No device size changed. Devices with m in the schematic are drawn as that many fingers of the schematic's width, and XM1, XM2, XSN and XSP as fingers or halves of their width, which LVS merges as parallel devices.

## Results

All figures come from the extracted layout (capacitance only) in `signoff run signoff/integrator.toml`, at every corner, with no mismatch. That run ended in SIGNOFF PASS and took 33 CPU seconds (10 s of wall time).

| Check | Result |
|---|---|
| DRC, the kit's KLayout deck | 0 violations |
| LVS | 82 devices and 12 ports match |
| Area | 185,230 um2 |
| Extracted wiring capacitance | 2,078 fF |
| Planted fault (one bit-4 unit wired to BP3) | caught by LVS |

The extracted wiring puts 169 fF from SUM to VSS (the schematic estimated 150 fF) and 163 fF from OUT to VSS (estimated 100 fF). The bottom plates carry 24 to 31 fF to VSS a unit, where the schematic assumed 12 fF. SUM also couples 4.0 to 4.7 fF a unit to the bottom plates, close to each bit's unit count, so the code ratios move by well under 0.1 %.

The row integrator_loop (at least 60 degrees) with the drawn block, beside the schematic:

| Corner | Drawn and extracted | Schematic without wire loads | Schematic with estimated wire loads |
|---|---|---|---|
| tt | 81.86 deg | 82.35 deg | 82.25 deg |
| ss_cold | 81.99 deg | 82.64 deg | 82.58 deg |
| ff_hot | 72.65 deg | 73.03 deg | 72.92 deg |

The worst case at every corner is reset at code 1. The schematic columns come from `signoff sim signoff/integrator.toml loop --corner CORNER --schematic`, once with the present schematic and once with the schematic as it stood before the layout, with its wire loads. The drawn block loses about half a degree.

The row runs the channel's stability deck for the integrator, which prints the worst margin of the six cases. Its options include `rshunt=1e13`, as described in the design note "Operating point of the extracted integrator's loop". The stability tests run it on linear stand-ins with known margins.

## In the channel

The channel's configuration simulates the drawn integrator in every bench, and its stability command gave 81.85, 81.99 and 72.64 deg at tt, ss_cold and ff_hot with every drawn block extracted, in the clean-clone CI whose commit the README names. The block decks of the mismatch command and of the channel bench find the array's units in the extracted netlist through benches/array_units.py (design note "Capacitor probes on the extracted integrator").

## Picture

![integrator](integrator.png)

The picture was made by `make layout-png` (layout/picture.py with the kit's layer properties, texts hidden) from the GDS of `make layout` at the same commit.
