# Whole-channel tests kept out of CI

## Clock stopped for 2 ms in mid-anodic

`make clock-stop-anodic` runs tests/clock_stop_anodic.sp: the whole channel at tt (3.3 V, 27 C,
schematic cells with the extracted wiring of the splitter buses, no mismatch) at code 31, with CLK
held high for 2 ms from 50 clocks into the anodic phase, then running again. It is kept out of CI,
because a whole-channel run costs about 18 CPU minutes and CI has 200 CPU minutes in all.

Last run, at commit 715f10d, 18.2 CPU minutes (machine shared with other runs), PASS:

| Figure | Value |
|---|---|
| Anodic enable off after the last CLK edge | 5.12 us (bound 1 to 10 us) |
| Enable back on after the clock resumes | 0.047 us (bound 2 us) |
| Charge delivered while the clock was stopped | 0.485 nC, all of it before the watchdog tripped |
| Residual after the cycle | -0.003 nC |
| FAULT at the end of the cycle | 1.2 V (high) |
| BUSY at the end of the cycle | 0 V (low) |

## Clock stopped for 20 us in mid-cathodic

`make clock-stop-cathodic` runs tests/clock_stop_cathodic.sp: the same channel with CLK held for
20 us in the cathodic phase. It left CI once the channel model, the sequencer's flow and their
faults had brought the clean-clone CI at commit d547c8d to 196.0 CPU minutes. In CI the stopped
clock is still covered by the sequencer's sign-off bench through the model (stops in CATHODIC, in
WATCH, after the reset closed and in IDLE) and by the clock watchdog's block tests at the three
corners. Its last run was in that CI (about 18 minutes of wall time on a busy 8-core machine),
PASS: enable off 4.62 us after the last edge (bound 1 to 10 us), back on 0.051 us after the clock
resumed, -0.430 nC delivered while stopped, residual -0.034 nC, FAULT high at the end.

## Reset in the interphase gap

`make reset-in-gap` runs tests/reset_in_gap.sp: the same channel at code 31 with RST_N held low for
2 us, 5 us into the gap. The sequencer must still run the anodic phase, because the integrator holds
the only record of the charge delivered, and end idle. It left CI for the same reason, after the
clean-clone CI at commit 278d265 had taken 210 CPU minutes. Its last run was in that CI (15.9
minutes of wall time, one core of a quiet 8-core machine), PASS: residual -0.011 nC (bound 0.1 nC),
anodic 98.56 us, cathodic 9.255 nC, BUSY low at the end.

## Power-up with either rail first

`make powerup` runs tests/powerup_vdd_first.sp and tests/powerup_vddd_first.sp: the same channel
with one rail ramped in 100 us and the other 500 us later, RST_N held low and the clock started
5 us before its release at 750 us. Each run passes when the charge on the electrode stays below
0.1 nC over the whole run and the monitor's ready bit is high at the end. Both left CI with the whole-channel
test at code 1, after clean-clone CI runs of one content had taken 191.4 to 208.2 CPU minutes. In
CI the supply monitor is still crossed from 0 V at every corner by the channel runs, whose rails
ramp together, and the sequencer's clear by por_n without a clock by the Icarus bench.

Last run, at commit c406f86, 8.4 CPU minutes for both (machine shared with `make codes`), PASS:

| Rail first | Largest electrode charge | Ready bit at the end |
|---|---|---|
| VDD | 0.00062 nC | 3.3 V (high) |
| VDDD | 0.00062 nC | 3.3 V (high) |
