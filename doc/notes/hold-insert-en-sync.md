# Code-0 START right after INSERT_EN rises

## What we saw

In the Icarus sequencer bench, the case that drops INSERT_EN in MON_ON found no HOLD stage at all. The bench had raised INSERT_EN again on the clock before its code-0 START, so mon_en never rose.

## Cause

INSERT_EN passes a two-flop synchroniser like the other inputs, and a code-0 START is taken as a hold request only while the synchronised level is high. A START less than two clocks after INSERT_EN rises is therefore a code-0 START with INSERT_EN low, which is ignored, as the mode requires.

## Fix

The bench waits three clocks after raising INSERT_EN before the START. The sequencer is left as it is. A host must raise INSERT_EN at least two clocks before a hold request.
