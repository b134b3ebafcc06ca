# Anodic enable during the rail ramp

## What we saw

With the source pulses gated in as ANON = NOT(STOP + ANOFF * INSB), the first 12 us of the channel bench at tt showed anodic_on at 1.11 V at 3.4 us, while VDD ramped through 1.1 V. The same deck on the channel before the hold mode gave 0.10 V at most.

## Cause

INSB comes from the level shifter of insert_p. While VDD ramps, its latch is undecided, and its OUTB fell to 0.05 V at 3.1 us. The watchdog's timers are still empty, so STOP is low, and with INSB low the enable followed VDD although the latch was held clear. Before, the pull-up needed ANOFF low, which the supply monitor's RDY prevents until the rail is up.

## Fix

The watchdog takes RDY, and its inverse drives a 1 um device in parallel with the INSB device at the foot of the stack, with the matching PMOS in series with the INSB PMOS. The gate is ANON = NOT(STOP + ANOFF * (INSB + RDYB)), so until RDY rises it is the former NOR, and the trip path is unchanged. The same 12 us deck then gives 0.10 V. The clock watchdog tests hold RDY low through a second source pulse, and ANON must stay low there.

mon_en shows the same glitch (1.13 V at 3.5 us) and powers the electrode monitor for a moment, which touches ELEC only through gates.
