# 5 Hz offset stopped short of its steady value

## What we saw

With the train stopped once the offset changed by less than 1 uV per cycle, the nominal tt figures gave -3.88 mV after 369 cycles, 2.5 % short of the steady value of -3.98 mV.

## Cause

At 5 Hz C_H keeps e^(-0.2 s / 20 s) = 0.990 of its voltage from one cycle to the next, so the distance to the steady value is about 100 times the change per cycle. A change of 1 uV leaves about 0.1 mV.

## Fix

The train runs until the change is below 10 nV, which leaves about 1 uV. The nominal figures need 830 cycles (about 2 CPU seconds) and give -3.981 mV.
