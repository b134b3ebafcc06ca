# Clock stopped for 2 ms in mid-anodic

`make clock-stop-anodic` runs tests/clock_stop_anodic.sp: the whole channel at tt (3.3 V, 27 C,
schematic cells with the extracted wiring of the splitter buses, no mismatch) at code 31, with CLK
held high for 2 ms from 50 clocks into the anodic phase, then running again. It is kept out of CI,
because a whole-channel run costs about 18 CPU minutes and CI has 200 CPU minutes in all; the
20 us stop in mid-cathodic (clock_stop_cathodic) stays among the own tests.

Last run, at commit 715f10d, 18.2 CPU minutes (machine shared with other runs), PASS:

| Figure | Value |
|---|---|
| Anodic enable off after the last CLK edge | 5.12 us (bound 1 to 10 us) |
| Enable back on after the clock resumes | 0.047 us (bound 2 us) |
| Charge delivered while the clock was stopped | 0.485 nC, all of it before the watchdog tripped |
| Residual after the cycle | -0.003 nC |
| FAULT at the end of the cycle | 1.2 V (high) |
| BUSY at the end of the cycle | 0 V (low) |

For comparison, clock_stop_cathodic in the same batch: enable off 4.62 us after the last edge,
-0.430 nC while stopped, residual -0.034 nC, FAULT high at the end.
