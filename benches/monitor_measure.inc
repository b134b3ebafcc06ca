* MONITOR FIGURES
* Shared by the monitor bench and its tests. Each edge is the distance of ELEC
* from VREF where its output crosses half the rail, positive on the edge's own
* side. The transient then starts from the ramps (DC parts set to zero) and
* follows the timing of benches/monitor_timing.inc. A missing crossing or an
* output in the wrong state stops the run without figures.
.control
save v(elec) v(vref) v(vdd) v(en) v(above) v(below) i(vmeas) i(vmon)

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
let high_trip = 1e30
let low_release = 1e30
let high_release = 1e30
let low_trip = 1e30
meas dc high_trip find dv when v(above)=$&half cross=1
meas dc low_release find dv when v(below)=$&half cross=1
meas dc high_release find dv when v(above)=$&half cross=2
meas dc low_trip find dv when v(below)=$&half cross=2
if (high_trip > 1e29) + (low_release > 1e29) + (high_release > 1e29) + (low_trip > 1e29) > 0
  echo "window sweep: crossing not found"
  quit 1
end
let high_trip = 1e3*high_trip
let low_release = -1e3*low_release
let high_release = 1e3*high_release
let low_trip = -1e3*low_trip
set high_trip_mv = "$&high_trip"
set low_release_mv = "$&low_release"
set high_release_mv = "$&high_release"
set low_trip_mv = "$&low_trip"

* TRANSIENT
* Each step ends 0.3 mV beyond the trip point that the sweep in its direction gave.
let edge = 1e-3*$high_trip_mv
alterparam edge_high = $&edge
let edge = 1e-3*$low_trip_mv
alterparam edge_low = $&edge
reset
alter vdd_dc dc = 0
alter vddd_dc dc = 0
alter vref_dc dc = 0
alter iref_dc dc = 0
alter ven_dc dc = 0
tran 10n $&t_stop_at 0 100n
if time[length(time)-1] < t_stop_at - 1n
  echo "transient ended early"
  quit 1
end
let half = 0.5*v(vdd)[length(v(vdd))-1]
let dv = v(elec) - v(vref)
let q_elec = -i(vmeas)

* OUTPUTS
* Read 0.1 us before each change of ELEC or EN: low while off, and after every
* step the output of the edge passed high and the other low.
let t_read = 100n
let a1 = t_far_low_at - t_read
let a2 = t_rec_high_at - t_read
let a3 = t_far_high_at - t_read
let a4 = t_rec_low_at - t_read
let a5 = t_off1_at - t_read
let a6 = t_off2_at - t_read
let b1 = t_off1_at + 2u
meas tran off_above max v(above) from=$&t_swing_at to=$&t_on1_at
meas tran off_below max v(below) from=$&t_swing_at to=$&t_on1_at
meas tran gap_above max v(above) from=$&b1 to=$&t_on2_at
meas tran gap_below max v(below) from=$&b1 to=$&t_on2_at
meas tran above1 find v(above) at=$&a1
meas tran below1 find v(below) at=$&a1
meas tran above2 find v(above) at=$&a2
meas tran below2 find v(below) at=$&a2
meas tran above3 find v(above) at=$&a3
meas tran below3 find v(below) at=$&a3
meas tran above4 find v(above) at=$&a4
meas tran below4 find v(below) at=$&a4
meas tran above5 find v(above) at=$&a5
meas tran below5 find v(below) at=$&a5
meas tran above6 find v(above) at=$&a6
meas tran below6 find v(below) at=$&a6
let low = 0.2*half
let wrong = (off_above gt low) + (off_below gt low) + (gap_above gt low) + (gap_below gt low)
let wrong = wrong + (above1 lt half) + (below1 gt half) + (above2 gt half) + (below2 lt half)
let wrong = wrong + (above3 lt half) + (below3 gt half) + (above4 lt half) + (below4 gt half)
let wrong = wrong + (above5 gt half) + (below5 lt half) + (above6 gt half) + (below6 lt half)
if wrong > 0
  echo "an output is in the wrong state in the transient"
  quit 1
end

* SETTLING
* From EN crossing half the rail to the last crossing of either output. Both
* outputs may pulse high while the second stages start, and only the one whose
* edge ELEC lies beyond ends high (checked above).
let e1 = t_on1_at - 1u
let e2 = t_on2_at - 1u
let t_en1 = 1e30
let t_en2 = 1e30
let t_set1 = 1e30
let t_set2 = 1e30
meas tran t_en1 when v(en)=$&half rise=1 from=$&e1
meas tran t_en2 when v(en)=$&half rise=1 from=$&e2
meas tran t_set1 when v(above)=$&half cross=LAST from=$&t_on1_at to=$&a1
meas tran t_set2 when v(below)=$&half cross=LAST from=$&t_on2_at to=$&a6
meas tran other1 max v(below) from=$&t_on1_at to=$&a1
meas tran other2 max v(above) from=$&t_on2_at to=$&a6
let missing = (t_en1 gt 1e29) + (t_en2 gt 1e29) + (t_set1 gt 1e29) + (t_set2 gt 1e29)
if missing > 0
  echo "settling: enable edge or output crossing missing"
  quit 1
end
if other1 > half
  meas tran t_other1 when v(below)=$&half cross=LAST from=$&t_on1_at to=$&a1
  if t_other1 > t_set1
    let t_set1 = t_other1
  end
end
if other2 > half
  meas tran t_other2 when v(above)=$&half cross=LAST from=$&t_on2_at to=$&a6
  if t_other2 > t_set2
    let t_set2 = t_other2
  end
end
let settle1 = 1e6*(t_set1 - t_en1)
let settle2 = 1e6*(t_set2 - t_en2)

* RECOVERY
* From ELEC crossing the edge's trip point to the output crossing half the rail.
let r1 = t_rec_high_at - 1u
let r2 = t_rec_low_at - 1u
let high_edge = 1e-3*$high_trip_mv
let low_edge = -1e-3*$low_trip_mv
let t_cross1 = 1e30
let t_cross2 = 1e30
let t_out1 = 1e30
let t_out2 = 1e30
meas tran t_cross1 when dv=$&high_edge rise=1 from=$&r1
meas tran t_cross2 when dv=$&low_edge fall=1 from=$&r2
meas tran t_out1 when v(above)=$&half rise=1 from=$&r1
meas tran t_out2 when v(below)=$&half rise=1 from=$&r2
let missing = (t_cross1 gt 1e29) + (t_cross2 gt 1e29) + (t_out1 gt 1e29) + (t_out2 gt 1e29)
if missing > 0
  echo "recovery: edge or output crossing missing"
  quit 1
end
let recovery1 = 1e6*(t_out1 - t_cross1)
let recovery2 = 1e6*(t_out2 - t_cross2)

* SUPPLY CURRENT
* Averages over the last 5 us before each change, the largest of each state.
let w = 5u
let o1 = t_swing_at + 12u - w
let o2 = t_swing_at + 26u - w
let o3 = t_on1_at - w
let o4 = t_on2_at - w
let o1e = o1 + w
let o2e = o2 + w
let n1 = a1 - w
let n2 = a2 - w
let n3 = a3 - w
let n4 = a4 - w
let n5 = a5 - w
let n6 = a6 - w
meas tran ioff1 avg i(vmon) from=$&o1 to=$&o1e
meas tran ioff2 avg i(vmon) from=$&o2 to=$&o2e
meas tran ioff3 avg i(vmon) from=$&o3 to=$&t_on1_at
meas tran ioff4 avg i(vmon) from=$&o4 to=$&t_on2_at
meas tran ion1 avg i(vmon) from=$&n1 to=$&a1
meas tran ion2 avg i(vmon) from=$&n2 to=$&a2
meas tran ion3 avg i(vmon) from=$&n3 to=$&a3
meas tran ion4 avg i(vmon) from=$&n4 to=$&a4
meas tran ion5 avg i(vmon) from=$&n5 to=$&a5
meas tran ion6 avg i(vmon) from=$&n6 to=$&a6
let off = ioff1
if ioff2 > off
  let off = ioff2
end
if ioff3 > off
  let off = ioff3
end
if ioff4 > off
  let off = ioff4
end
let on = ion1
if ion2 > on
  let on = ion2
end
if ion3 > on
  let on = ion3
end
if ion4 > on
  let on = ion4
end
if ion5 > on
  let on = ion5
end
if ion6 > on
  let on = ion6
end
let off = 1e9*off
let on = 1e6*on

* ENABLE CHARGE
* Charge that the monitor puts into ELEC from 0.5 us before each EN edge to 8 us
* after it, while ELEC's source is still.
let c1 = t_on1_at - 0.5u
let c2 = t_off1_at - 0.5u
let c3 = t_on2_at - 0.5u
let c4 = t_off2_at - 0.5u
let c1e = c1 + 8.5u
let c2e = c2 + 8.5u
let c3e = c3 + 8.5u
let c4e = c4 + 8.5u
meas tran q1 integ q_elec from=$&c1 to=$&c1e
meas tran q2 integ q_elec from=$&c2 to=$&c2e
meas tran q3 integ q_elec from=$&c3 to=$&c3e
meas tran q4 integ q_elec from=$&c4 to=$&c4e
let q1 = 1e12*q1
let q2 = 1e12*q2
let q3 = 1e12*q3
let q4 = 1e12*q4

echo "window_high_mv = $high_trip_mv"
echo "window_high_mv = $high_release_mv"
echo "window_low_mv = $low_trip_mv"
echo "window_low_mv = $low_release_mv"
echo "settle_us = $&settle1"
echo "settle_us = $&settle2"
echo "recovery_us = $&recovery1"
echo "recovery_us = $&recovery2"
echo "on_ua = $&on"
echo "off_na = $&off"
echo "enable_charge_pc = $&q1"
echo "enable_charge_pc = $&q2"
echo "enable_charge_pc = $&q3"
echo "enable_charge_pc = $&q4"
.endc
