# Monitor recovery in the drawn layout

## What we saw

The first drawn electrode monitor passed DRC, LVS and both window rows, but its recovery_us at tt was 1.74 us against 0.88 us for the schematic (`signoff sim signoff/electrode_monitor.toml monitor --corner tt`, with and without --schematic). The limit of the channel's row monitor_recovery is 8 us.

## Cause

We reran the bench's deck with some of the extracted wiring capacitance removed. Without the wiring of B1, B2 and O the recovery was 0.74 us, and without that of A1 and A2 it was 1.57 us, so the second stage's outputs and the output stage's input set it. The output NMOS (XN5, XNOA, XNOB, XOFFB) sat at the outer end of the NMOS row, about 30 um from the output PMOS and from XM4, so B2 and O each crossed the half twice and carried 11.5 and 10.8 fF, where the schematic had estimated 5 fF each.

## Fix

The NMOS row was reordered so that XL3 and XL4 sit below the T2 well and the output NMOS below the output PMOS. B2 and O then carried 8.5 and 6.9 fF, and the recovery was 1.41 us at tt, ss_cold and ff_hot. Most of the rest is B1's 17 fF, which is largely the gate poly of the two 10 um long loads XL3 and XL4.
