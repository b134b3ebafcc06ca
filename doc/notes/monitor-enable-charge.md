# Electrode monitor enable charge with the pair's bulks on the tail

## What we saw

The first monitor had its input pairs' bulks on their tails, as in the supply monitor's comparator. The monitor bench put 0.65 pC into ELEC at the first enable at tt and 0.82 pC at ff_hot, against 0.21 pC and 0.24 pC at the second enable. The limit is 1 pC.

## Cause

The first enable follows the stimulation swing of ELEC to 0.6 V and to VDD - 0.7 V while the monitor is off. The tail floats while off, and with ELEC at 0.6 V the pair pulled it, and the well with it, down to about 1 V. It stayed there when ELEC returned, because nothing charges a floating well. At the enable the tail rose to its working level of about 2.3 V, and the gate-to-well charge of both 200 um2 pairs on ELEC followed it.

## Fix

The first-stage pairs have their bulks on VDD, so the well no longer moves, and only the small inversion charge of the pair changes at an enable. The first enable now puts 0.058 to 0.078 pC into ELEC at the three corners. The body effect raises the tail's voltage, but the window and recovery figures at ss_cold (VDD 2.9 V, ELEC 1.45 V) stayed within 0.1 mV and 0.06 us of their former values. The off current rose from 0.4 to 0.6 nA to 1.4 to 1.7 nA.
