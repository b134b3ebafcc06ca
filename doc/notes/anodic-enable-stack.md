# Series pull-down of the anodic enable

## What we saw

The source pulses of the hold stage enter the anodic enable through the watchdog's gate, which became ANON = NOT(STOP + ANOFF * INSB). RDY joined it later (see "Anodic enable during the rail ramp"). With the ANOFF device kept at its former 4 um and a 16 um INSB device below it, the fall of ANON after a comparator trip was about 5 % slower than with the single 4 um pull-down. The delays below run from the latch's trip input to ANON, with the latch's QB driving the gate and 320 fF on ANON.

| Pull-down (ANOFF over INSB) | tt | ss_cold | ff_hot |
|---|---|---|---|
| 4 um alone, before | 0.673 ns | 0.856 ns | 0.585 ns |
| 4 um over 16 um | 0.706 ns | 0.894 ns | 0.617 ns |
| 4.5 um over 20 um | 0.668 ns | 0.848 ns | 0.582 ns |
| 5 um over 20 um | 0.642 ns | 0.817 ns | 0.560 ns |

## Cause

The INSB device adds its on-resistance in series with the ANOFF device, a quarter of the old pull-down's at 16 um. A wider ANOFF device makes up for it but loads the latch's QB driver, which is also in the trip path.

## Fix

ANOFF is 4.5 um, next to the output, and the static INSB is 20 um at the foot of the stack, so its internal node is already discharged when ANOFF rises. The fall is as fast as before at every corner, and the QB load grows by 0.5 um of gate. The clock watchdog tests give anon_gate_ns of 0.474, 0.568 and 0.438 ns at tt, ss_cold and ff_hot (0.483, 0.579 and 0.445 ns before), and the trip bench gives trip_ns of 34.91, 34.82 and 36.07 ns at tt, ss_cold and ff_hot (34.9, 34.8 and 36.1 ns before).
