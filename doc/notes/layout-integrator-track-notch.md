# Metal3 notch on the SUM track

## What we saw

The first drawn integrator failed M3.b (Metal3 space or notch of 0.21 um) twice, on the SUM track below the array.

## Cause

The tracks were 0.3 um wide, and every via onto them lands on a Metal3 square of 0.39 um. On SUM the array's Metal4 line and a drain strip of XSP come down 0.4 um apart, so their two squares stood 0.01 um apart above and below the track and left two notches. Tracks elsewhere had no two drops that close.

## Fix

The tracks are drawn 0.39 um wide, as wide as the landing squares, and end flush with the outermost square. At the track pitch of 0.8 um that leaves 0.41 um between tracks.
