* MONITOR EDGES
* Shared by the mismatch monitor deck and its tests. Each figure is the
* distance of ELEC from VREF where an output crosses half the rail, positive on
* that edge's own side.
.control
save v(elec) v(vref) v(vdd) v(above) v(below)

* WINDOW SWEEP
* vsweep runs from 0 to 120 mV, which takes ELEC from VREF - 30 mV up to
* VREF + 30 mV and back in one sweep, so no operating point is solved afresh at
* the turn. Each output must cross half the rail once on each leg: the first
* crossing is on the way up and the second on the way down.
dc vsweep 0 120m 0.1m
let half = 0.5*v(vdd)[0]
let dv = v(elec) - v(vref)
let last = length(dv) - 1
let turn = 600
let above_high = v(above) gt half
let below_high = v(below) gt half
let above_flips = length(dv)*mean(abs(above_high[1,last] - above_high[0,last-1]))
let below_flips = length(dv)*mean(abs(below_high[1,last] - below_high[0,last-1]))
let wrong = (above_high[0] gt 0.5) + (above_high[turn] lt 0.5) + (above_high[last] gt 0.5)
let wrong = wrong + (below_high[0] lt 0.5) + (below_high[turn] gt 0.5) + (below_high[last] lt 0.5)
let wrong = wrong + (abs(above_flips - 2) gt 0.5) + (abs(below_flips - 2) gt 0.5)
if wrong > 0
  echo "window sweep: each output must cross once on each leg"
  quit 1
end
let above_on = 1e30
let below_off = 1e30
let above_off = 1e30
let below_on = 1e30
meas dc above_on find dv when v(above)=$&half cross=1
meas dc below_off find dv when v(below)=$&half cross=1
meas dc above_off find dv when v(above)=$&half cross=2
meas dc below_on find dv when v(below)=$&half cross=2
if (above_on > 1e29) + (below_off > 1e29) + (above_off > 1e29) + (below_on > 1e29) > 0
  echo "window sweep: crossing not found"
  quit 1
end
let above_on = 1e3*above_on
let below_off = -1e3*below_off
let above_off = 1e3*above_off
let below_on = -1e3*below_on

echo "above_on_mv = $&above_on"
echo "above_off_mv = $&above_off"
echo "below_on_mv = $&below_on"
echo "below_off_mv = $&below_off"
.endc
