# Capacitor-array test read before the integrator settled

## What we saw

The first run of the capacitor-array test found the swing 21.7 % short at code 1, 7.0 % at code 2, 2.7 % at code 3 and 1.1 % at code 4, and within 0.04 % from code 7 up.

## Cause

The test drives each code with the tap charge of a phase in a tenth of its time, so OUT ramps at about 91 mV/us. At code 1 one unit (2.5 pF) closes the loop around the 75 pF of the unselected units on SUM, so the feedback factor is about 1/32 and the loop settles with a time constant near 4 us. OUT therefore lagged the ramp by about 0.35 V, and the swing was read 1.9 us after the input ended, with most of that lag left. The array was wired correctly.

## Fix

The test reads the start level 20 us after the integrator reset opens and the swing 25 us after the input ends, more than six time constants at code 1.
