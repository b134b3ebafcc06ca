# Drawn electrode monitor

The electrode monitor is drawn by layout/electrode_monitor.py from the kit's nmosHV, pmosHV, rppd, ptap1 and ntap1 cells, device for device as in circuits/electrode_monitor.spice. `make layout` writes build/layout/electrode_monitor.gds, and `make signoff` builds it first. The block is 239.7 um by 73.0 um.

## Floorplan

The two comparators lie side by side, XCH in the left half and XCL as its mirror image in the right half. The bias sink, the threshold sources and switches and the resistor array sit in a centre group on the block's axis. The block has three rows of devices and two routing channels.

- The NMOS row sits at the bottom, in a ptap1 ring. Each half holds its comparator's loads and output NMOS. The first stage's loads are mirrored about their own centre (XL1B, XL1A, XL2A, XL2B), XL3 and XL4 sit below their T2 well and the output NMOS (XOFFB, XN5, XNOA, XNOB) below the output PMOS. The centre group holds XOFFNB, XMNB, the resistor array and XMNL, with XMNB and XMNL either side of the array.
- The first PMOS row sits above channel A. Each half holds its comparator's input pair in common centroid (dummy, XM1, XM2, XM2, XM1, dummy), where each piece is five 10 um by 2 um fingers and the dummies are 10 um by 2 um on VDD. The output PMOS of each comparator sit beside its pair and the switches XSH0, XSN0, XSN1 and XSH1 at the centre, all in one NWell ring on VDD. XM3 and XM4 have their bulks on T2, so each comparator's pair of them has an NWell and an ntap1 ring of its own on T2 at the outer end of the row.
- The second PMOS row sits above channel B in its own NWell ring. It holds each comparator's tail sources and their switches (XT1 in two mirrored halves of four fingers, XS1, XT2, XS2, XT3) and the threshold sources XPH0, XPN0, XPN1 and XPH1 at the centre.
- Channel A serves the NMOS row and the first PMOS row, and channel B the two PMOS rows. A terminal below its channel rises on Metal2 and one above it drops on Metal4, to one Metal3 track a net at a 1.0 um pitch. An internal net of XCH and the same net of XCL share one track, each in its own half, and VH and VL share one track the same way. ENB is the only net in both channels, joined by one Metal2 riser left of every ring.
- Every device lies within 7 um of a ring bar, inside the kit's 20 um latch-up distance. ThickGateOx is one rectangle over each run of transistors in a row.

## Threshold resistors

XRH and XRL are interdigitated as 16 straight rppd segments of 1 um by 10.84 um in the order HLLH HLLH HLLH HLLH, so both have their centroid at the array's centre. Each resistor's segments are joined in series, alternately at the bottom and the top. Neighbouring segments of one resistor join on Metal1, and the others on Metal2 over the heads between them. Both ends of each resistor are at the top of the array, next to channel A.

The schematic keeps XRH and XRL as one rppd each (1 um by 21.2 um, three bends). The kit's model gives a bent rppd the length of all its legs and bends, so eight straight segments of 10.84 um, each with its own heads, have the same resistance. A DC check in ngspice at each resistor corner gave these values:

| Resistor corner | Schematic (21.2 um, three bends) | Drawn (8 x 10.84 um) | Difference |
|---|---|---|---|
| res_typ | 22,834 ohm | 22,840 ohm | +0.03 % |
| res_wcs | 25,110 ohm | 25,068 ohm | -0.17 % |
| res_bcs | 20,557 ohm | 20,612 ohm | +0.27 % |

LVS merges each chain of segments into one resistor and does not compare resistor bodies.

## Ports

| Port | Layer | Place |
|---|---|---|
| VSS, ELEC, VREF, ENB, ABOVE, BELOW | Metal3 | Left end of each track in channel A |
| VDD, PB, EN | Metal3 | Left end of each track in channel B |

## Changes to the schematic

The estimated wire loads are removed, since the extraction now carries the wiring: XWVH, XWVL and XWNB (10 fF each) at the top level and XWA1, XWA2, XWB2 and XWO (5 fF each) in electrode_monitor_comparator. No device changed.

## Results

The rows window_high and window_low hold the drawn monitor to the project's own window of 6 to 20 mV with the deck benches/monitor.sp. The bias block, the level shifters and the supply monitor's PB branch in that deck come from the schematics.

| Check | Result |
|---|---|
| DRC, the kit's KLayout deck | 0 errors |
| LVS | match |
| Area | 17,489 um2 |
| Extracted wiring capacitance | 625 fF |

| Corner | window_high_mv, drawn | window_high_mv, schematic | window_low_mv, drawn | window_low_mv, schematic |
|---|---|---|---|---|
| tt | 12.05 mV | 12.05 mV | 12.15 mV | 12.15 mV |
| ss_cold | 12.75 mV | 12.75 mV | 12.85 mV | 12.85 mV |
| ff_hot | 11.15 mV | 11.15 mV | 11.35 mV | 11.25 mV |

The drawn figures come from `signoff run signoff/electrode_monitor.toml`, which ended in SIGNOFF PASS and took about 0.7 CPU minutes. The schematic figures come from `signoff sim signoff/electrode_monitor.toml monitor --corner CORNER --schematic` at each corner. The window sweep steps by 0.1 mV, so the low edge at ff_hot moved by one step.

The same bench prints the figures of the channel's other monitor rows. These are not rows of this configuration, and the table gives the worst of each bench's values, from the same runs.

| Corner | settle_us | recovery_us | on_ua | off_na | enable_charge_pc |
|---|---|---|---|---|---|
| tt, drawn | 0.27 | 1.41 | 6.58 | 1.99 | +0.049 |
| tt, schematic | 0.25 | 0.88 | 6.58 | 1.40 | +0.068 |
| ss_cold, drawn | 0.31 | 1.41 | 6.37 | 1.85 | +0.043 |
| ss_cold, schematic | 0.19 | 0.97 | 6.37 | 1.37 | +0.058 |
| ff_hot, drawn | 0.23 | 1.41 | 6.73 | 2.28 | +0.055 |
| ff_hot, schematic | 0.25 | 1.00 | 6.73 | 1.65 | +0.078 |

Recovery is the figure that moved most (limit 8 us). The design note "Monitor recovery in the drawn layout" describes its cause and the floorplan change that brought it from 1.74 us to 1.41 us at tt.

## Extracted capacitance

Of the 625 fF, ELEC carries 82 fF and VH and VL about 45 fF each. Most of that is the gate poly of the input pairs, because the kit's Magic rules count a gate's poly over the channel at the poly-to-field rate of 87 aF/um2, about 2 % of the gate oxide capacitance a second time. The bodies of the rppd segments extract as 16 floating nodes with about 1.6 fF each to VSS, so the resistors' own capacitance does not load VH, VL or VREF in the extracted netlist.

## In the channel

The channel's configuration simulates the drawn monitor in every bench. Its monitor bench gave the same window edges as the table above, a recovery of 1.41 us at every corner, settling within 0.31 us (ss_cold), 6.73 uA on and 2.28 nA off (ff_hot) and at most 0.055 pC into ELEC at an enable edge, in the clean-clone CI whose commit the README names. Each mismatch sample of that configuration takes its window edges from the drawn monitor, and the README gives their spread.

## Picture

![electrode_monitor](electrode_monitor.png)

The picture was made by `make layout-png` (layout/picture.py with the kit's layer properties, texts hidden) from the GDS of `make layout` at the same commit.
