# Drawn splitter cores

splitter_n and splitter_p are drawn by layout/splitter.py from the kit's nmosHV, pmosHV, cmim, ptap1 and ntap1 cells, device for device as in circuits/splitter_n.spice and circuits/splitter_p.spice. `make layout` writes build/layout/splitter_n.gds and build/layout/splitter_p.gds, and every sign-off run builds them from the script first.

## Floorplan

Both cores share one floorplan. Only the unit differs: five nmosHV of 1 um by 10 um in series (52.2 um long) for N, two pmosHV of 1 um by 6.5 um (14.1 um) for P. Each unit's devices share their diffusion, and a unit lies along its row within one column.

- The 141 active units fill 3 columns of 47 rows. The tap unit sits at the centre (column 1, row 23).
- The trim bank surrounds the tap. Bits 0 and 1 are series chains in the centre column, split evenly above and below the tap, bits 3 and 4 sit in the outer columns at and beside the tap's row, and the single bit-2 unit sits directly below the tap.
- The 127 main units fill the rest of the array.
- A ring of shorted dummy units (gate, source and drain on the ground rail for N, on the supply for P) surrounds the array, and LVS drops them.
- A guard ring of ptap1 (N) or 1 um wide ntap1 in one NWell (P) surrounds the dummies. Six tie rows cross the array, placed symmetrically about the tap, so every device lies within the kit's 20 um latch-up distance of a tie.
- Each column has a COM strip in the channel at its left end and a MAIN strip at its right end, both Metal3 over Metal4. TopMetal1 straps join the three COM strips across rows 18 to 21 and the three MAIN strips across rows 25 to 28.
- TAP rises at the tap unit's end to Metal5, runs over the tap unit and then down over the centre column's devices, so it never runs beside MAIN. It crosses the centre MAIN strip once, and the extracted TAP to MAIN capacitance of splitter_n is 1.3 fF.
- The trim chains' inner nodes run on short Metal2 lines in the channels, and the gate lines run on Metal2 over the columns.
- The tap cascode, replica stack and its capacitor, enable and trim gate drivers and idle clamps sit in one row below the array, wired through Metal3 tracks. TAP runs on the track next to SUM at the bottom and MAIN on the second from the top, 18.4 um apart.

The bus resistance calculation is in the design note "Bus resistance in the drawn splitters".

## Ports

| Port | Layer | Place |
|---|---|---|
| COM | TopMetal1 | COM strap over the centre column's COM strip, where the DAC must connect |
| MAIN | TopMetal1 | MAIN strap over the centre column's MAIN strip, where the booster must connect |
| TAP | Metal5 | Over the tap unit's via stack, where the booster's TAP input must connect |
| VDD, VSS, SUM, EN, IB, T0 to T4 | Metal3 | Left end of each track below the array |

## Changes to the schematics

None. The replica diode XRD keeps m=4 in the schematic and is drawn as four devices, which LVS merges as parallel devices.

## Results

All figures come from the extracted layouts (capacitance only) in `signoff run signoff/splitter_n.toml` and `signoff run signoff/splitter_p.toml` at every corner, with no mismatch.

| Check | splitter_n | splitter_p |
|---|---|---|
| DRC, the kit's KLayout deck | 0 errors | 0 errors |
| LVS | match | match |
| Area | 64,624 um2 | 28,175 um2 |
| Extracted wiring capacitance | 2,387 fF | 972 fF |
| tap_share at tt, ss_cold, ff_hot (limit -1 % to +1 %), first-cut boosters | +0.234, +0.237, +0.221 % | +0.075, +0.096, +0.055 % |
| tap_share at tt, ss_cold, ff_hot, present boosters (clean-clone CI at commit 5d2a3c1) | -0.253, -0.294, -0.154 % | -0.100, -0.099, -0.043 % |

With the first-cut boosters the split bench on the schematic of splitter_n gave +0.233 % at tt (`signoff sim signoff/splitter_n.toml split --corner tt --schematic`), so the error belongs to the circuit and the drawn core adds less than 0.001 % to it. Since the boosters were redesigned (larger input pairs, degenerated loads) the split has moved by about -0.5 % (N) and -0.17 % (P); this has not been traced further, and the figures stay within the row. One split run takes about 70 CPU seconds (N) or 50 CPU seconds (P) at tt.

## In the channel

signoff/stim.toml simulates both splitters as their extracted layouts (capacitance only), and circuits/stim_channel.spice no longer carries estimated wire loads on com, tap and main. One run of each bench with `signoff sim signoff/stim.toml BENCH --corner CORNER` gave the figures below, beside those of the schematic from the sign-off run before the layout was drawn.

| Bench | Corner | Figure | Extracted core | Schematic |
|---|---|---|---|---|
| channel | tt | residual_nc | +0.0159 nC | +0.0158 nC |
| channel | tt | anodic_us, comparator_ended | 98.86 us, 1 | 98.8 us, 1 |
| channel | tt | iq_ua | 93.7 uA | 94 uA |
| trip | tt | trip_ns, trip_ramp_ns | 34.88 ns, 62.97 ns | 34.9 ns, 63 ns |
| compliance | ss_cold | current_error_pct | 6.7e-6 % | 7e-6 % |
| stability | tt | booster_pm_deg, integrator_pm_deg | 63.3 deg, 82.2 deg | 63 deg, 82 deg |

## Pictures

![splitter_n](splitter_n.png)

![splitter_p](splitter_p.png)

Both pictures were made by `make layout-png` (layout/picture.py with the kit's layer properties, texts hidden) from the GDS of `make layout` at the same commit. The tan squares are the Metal5 pads of the strap via fields; the TopMetal1 straps themselves are drawn in outline only.
