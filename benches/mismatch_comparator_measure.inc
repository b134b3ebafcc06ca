* COMPARATOR FIGURES
* Shared by the mismatch comparator deck and its tests. The offset is OUT - SUM
* where the comparator output (TRIP) crosses half the rail in a DC sweep, so it is
* positive when the comparator trips before OUT reaches SUM. The delay runs from
* OUT - SUM passing that offset on the falling ramp to the latch output
* (ANODIC_ON) falling through half the rail.
.control
save v(out) v(sum) v(trip) v(anodic_on) v(vdd)

* OFFSET
* VSWEEP adds to the ramp's starting 50 mV, so OUT - SUM runs from +15 mV down to -15 mV.
dc vsweep -35m -65m -50u
let half = 0.5*v(vdd)[0]
let diff = v(out) - v(sum)
let last = length(diff) - 1
set swept = 0
if v(trip)[last] > 1.8*half
  if v(trip)[0] < 0.2*half
    set swept = 1
  end
end
if $swept = 0
  echo "comparator output does not cross within the sweep"
  quit 1
end
* TRIP must rise through the sweep and cross half the rail once. A point next to
* the crossing may need ngspice's transient operating point, which this check
* then holds to the points around it.
let steps = v(trip)[1,last] - v(trip)[0,last-1]
let high = v(trip) gt half
let flips = length(high)*mean(abs(high[1,last] - high[0,last-1]))
set monotonic = 0
if vecmin(steps) > -10m
  if flips < 1.5
    set monotonic = 1
  end
end
if $monotonic = 0
  echo "comparator output does not rise once through the sweep"
  quit 1
end
meas dc offset find diff when v(trip)=$&half cross=1
set offset_value = "$&offset"

* RAMP DELAY
* VDD_DC, VREF_DC and IREF_DC leave the rails and the reference to their ramps.
alter vdd_dc dc = 0
alter vref_dc dc = 0
alter iref_dc dc = 0
echo "ramp delay run"
tran 1n 12u 0 5n
let half = 0.5*v(vdd)[length(v(vdd))-1]
let diff = v(out) - v(sum)
let t_set = tset_at + 1u
meas tran set_high find v(anodic_on) at=tramp_at
set was_set = 0
if set_high > half
  set was_set = 1
end
if $was_set = 0
  echo "latch not set before the ramp"
  quit 1
end
meas tran t_cross when diff=$offset_value fall=1 from=$&t_set
meas tran t_clear when v(anodic_on)=$&half fall=1 from=$&t_set
let delay = t_clear - t_cross
echo "comparator_offset = $offset_value"
echo "comparator_delay = $&delay"
.endc
