# Booster stability bench at ff, 70 C, 2.9 V

## What we saw

In the crossings run (`make crossings`, corner ff_hot_low: ff, 70 C, 2.9 V, res and cap bcs) the
stability command gave the integrator's margin (73.4 deg) but no booster figure: the DC operating
point failed through gmin and source stepping, and the transient operating point that ngspice
falls back to left TAP_P 5.1 mV below MAIN_P, which the bench rejects as unsettled.

## Cause

The bench, not the booster. A transient run of the same deck at that corner (supply ramped in
5 us, 300 us) settles to TAP_P - MAIN_P = 2.5 uV and TAP_N - MAIN_N = -2.8 uV, with the booster_p
output at 1.48 V; the compliance bench at the same crossing also holds the current within
3e-5 %. The nodesets of the bench had been set near the tt operating point (booster_n inner
nodes at 1.0 V, booster_p tail at VDD - 1.6 V) and were too far from the operating point at ff and
a low rail (0.87 V and VDD - 1.34 V) for Newton to reach it.

## Fix

The nodesets of the booster stability deck (now one deck a polarity, benches/loop_booster_n.sp and benches/loop_booster_p.sp) are the settled values of that transient run, with
the P side taken from VDD and SUM and OUT at VREF. The bench then converges at ff_hot_low with a
booster margin of 60.5 deg (limit 45 deg). The stability command was rerun with the new nodesets
at tt, ss_cold and ff_hot (figures in the crossings note and the README).
