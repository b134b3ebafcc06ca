# Drawn comparator

The comparator is drawn by layout/comparator.py from the kit's nmosHV, pmosHV, ptap1 and ntap1 cells, device for device as in circuits/comparator.spice. `make layout` writes build/layout/comparator.gds, and `make signoff` builds it first. The block is 115.6 um by 49.4 um.

## Floorplan

The block has three rows of devices and two routing channels, and every row is mirror symmetric about the block's vertical axis.

- The bias row sits at the bottom. XMB (three 2 um fingers) is at the centre, and XT1 to XT4 are each drawn as two halves placed symmetrically on either side (three fingers a half for XT1, two for the others). Every finger is a 2 um by 4 um unit, as in the schematic.
- The signal row holds the first stage's pair in common centroid at the centre: dummy, XM1A, XM1B, XM1B, XM1A, dummy. Each piece is 10 um in two 5 um fingers with the tail T1 on its outer strips. The dummies are 5 um by 2 um with gate, source and drain on VSS, and LVS drops them.
- The later stages are mirrored about the axis in the same row: XM2A and XM2B nearest the pair, then XM3A and XM3B, then XM4A and XM4B. XND and XNO sit at the right end and the inverter NMOS at the left end.
- The PMOS row has its own NWell above channel A. The loads are mirrored outward from the axis in stage order (XL1, XL2, XL3, XL4, then XPA and XPB), with the inverter PMOS at the left end.
- Channel B lies between the bias row and the signal row, and channel A between the signal row and the PMOS row. A terminal below its channel rises on Metal2 and one above it drops on Metal4, to one Metal3 track a net. The tracks are 0.39 um wide at a 1.0 um pitch.
- In channel A the nets that fall as the comparator trips (INM, O1M, O2M, O3M, DA, DN, YB) lie below the VSS track and the nets that rise lie above it, so no two neighbouring tracks swing apart. The design note "Track coupling in the drawn comparator" gives the reason.
- A ptap1 ring surrounds the bias and signal rows, and a 1 um ntap1 ring in the NWell surrounds the PMOS row. Every device lies within 8 um of a ring bar, well inside the kit's 20 um latch-up distance.
- ThickGateOx is one rectangle over each ring, because the devices' own oxide shapes are closer than their spacing rule.

## Ports

| Port | Layer | Place |
|---|---|---|
| VDD, VSS, INP, INM, OUT | Metal3 | Left end of each track in channel A |
| IB | Metal3 | Left end of its track in channel B |

## Changes to the schematic

None. The multiplied bias devices are drawn as fingers of their 2 um units, and the 20 um and 8 um devices as two fingers or two pieces. LVS merges both back into the schematic's devices.

## Results

The row comparator_trip holds the drawn comparator to the specification's limit of 200 ns with the deck benches/trip.sp. The rest of the trip path (bias, latch, clock watchdog, DAC_P, splitter_p and booster_p) comes from the schematics through the configuration's spice includes.

| Check | Result |
|---|---|
| DRC, the kit's KLayout deck | 0 errors |
| LVS | match |
| Area | 5,713 um2 |
| Extracted wiring capacitance | 232 fF |

| Corner | trip_ns, drawn and extracted | trip_ns, schematic |
|---|---|---|
| tt | 40.46 ns | 34.89 ns |
| ss_cold | 39.99 ns | 34.80 ns |
| ff_hot | 42.04 ns | 36.08 ns |

The drawn figures come from `signoff run signoff/comparator.toml`, which ended in SIGNOFF PASS and took about 2 CPU minutes, most of it the three trip runs. The schematic figures come from `signoff sim signoff/comparator.toml trip --corner CORNER --schematic` at each corner. The drawn comparator is about 6 ns slower, because every stage's outputs now carry 14 to 16 fF of wiring, 6 to 10 fF of it to the rails.

Of the 232 fF, IB carries 68 fF, most of it the gate poly of the 21 bias fingers. The kit's Magic rules count a gate's poly over the channel at the poly-to-field rate of 87 aF/um2, so every gate net carries about 2 % of its gate oxide capacitance a second time. In a probe of one nmosHV of 2 um width, the extracted gate-to-bulk wiring capacitance was 3.81 fF at 10 um length and 0.90 fF at 2 um, which that rate over the channel and the poly's edges accounts for.

Mismatch was not simulated on the drawn block.

## In the channel

The channel's configuration simulates the drawn comparator in every bench, with the other drawn blocks extracted as well. Its trip bench gave 40.26, 39.79 and 41.81 ns at tt, ss_cold and ff_hot (34.9, 34.8 and 36.1 ns before the blocks were drawn), and 74.9, 69.9 and 81.2 ns on the 9.1 mV/us ramp (63, 59 and 68 ns before), in the clean-clone CI whose commit the README names.

## Picture

![comparator](comparator.png)

The picture was made by `make layout-png` (layout/picture.py with the kit's layer properties, texts hidden) from the GDS of `make layout` at the same commit.
