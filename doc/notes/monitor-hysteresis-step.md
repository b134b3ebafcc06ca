# Power-up with VDD first stopped at the supply monitor's trip

## What we saw

The own test powerup_vdd_first (VDD up at 0, VDDD ramping from 500 us to 600 us, tt, schematic)
stopped with "Timestep too small" at 574 us, VDDD 0.89 V. Its deck still printed its PASS line,
because the measures ran on the part of the run that existed and the missing one was not checked;
the test runner caught the stopped run from the log and counted the test as failed.

## Cause

At 574 us the VDDD comparator of the supply monitor trips: NB rises, O2 falls, VALID rises and
turns off the hysteresis branch, which drops the reference S by about 65 mV and drives the trip
further. The nodes of this loop had only the gate overlap of the schematic devices (no junction or
wire capacitance), so the snap had no time constant and the step size collapsed. With both rails
ramping together in 10 us, as in the channel bench, the same trip is passed fast enough not to show it.

## Fix

- supply_monitor carries an estimated 5 fF of wire and junction on NB, O2, VALID and H, as a drawn
  cell would. The 0.12 uA second stage still moves O2 by 24 V/us, so the trip delay is unchanged
  for the power-up sequence. With these loads the same run passes the trip (own run to 620 us).
- The power-up deck fails when its run ends before the deck's stop time, so that a stopped run
  can no longer print PASS.
