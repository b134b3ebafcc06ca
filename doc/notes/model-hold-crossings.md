# Model train slowed by HOLD pulses

## What we saw

The 5 Hz train with insertion on the figures of mismatch sample 1 took 4.3 CPU seconds for 200 cycles, against 1.7 CPU seconds for 830 cycles without insertion. The model updated its state about 7,000 times for each source pulse of 20 us.

## Cause

A source pulse of HOLD turns on the P tap while the integrator reset is closed. The comparator planned the record's crossing of its offset from the P tap's slope whether the record was open or not. With the record held at zero and a negative comparator offset, the crossing lay 9 ns ahead, and each planned crossing found the record unchanged and planned the next one.

## Fix

The crossing is planned only while the integrator reset is open. With INSERT_EN low the P tap never runs with the reset closed, so no figure without insertion moves. The train with insertion on sample 1 now takes 0.8 CPU seconds.
