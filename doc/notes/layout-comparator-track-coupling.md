# Track coupling in the drawn comparator

## What we saw

The first drawn comparator that passed DRC and LVS gave trip_ns of 48.8 ns at tt, against 34.89 ns for the schematic (`signoff sim signoff/comparator.toml trip --corner tt`, with and without --schematic). The row's limit is 200 ns, so it was met, but the layout had added 40 % to the delay.

## Cause

Channel A held its tracks at a 0.8 um pitch in stage order, so neighbours such as O2M and O2P, O3M and O3P, and O2P and O3M swing in opposite directions as the comparator trips. Their coupling was 3.6 to 4.5 fF a pair in the extracted netlist, and a capacitance between nets that swing apart loads each of them twice.

## Fix

- The nets that fall as the comparator trips (INM, O1M, O2M, O3M, DA, DN, YB) lie below the VSS track and the nets that rise (O1P, O2P, O3P, DB, Y, OUT) above it, so neighbouring tracks swing together.
- The track pitch is 1.0 um.

The drawn comparator then gave 40.46 ns at tt. The remaining 6 ns is the wiring of 6 to 10 fF that each stage's output has to the rails.
