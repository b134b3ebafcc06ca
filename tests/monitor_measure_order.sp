monitor figures on known waveforms, largest currents late, a pulse on the other output
.param vdd=3.3 vddd=1.2
.param edge_up=8.7m edge_up_off=7.9m edge_down=17.1m edge_down_off=16.3m notch=0 settle_delay=0.5u rec_delay=2.5u
.param q_on1=0.9p q_off1=0.1p q_on2=-0.6p q_off2=-0.4p

* ABOVE trips at +8.7 mV and releases at +7.9 mV, BELOW trips at -17.1 mV and
* releases at -16.3 mV. Recovery is 2.5 us and the outputs
* follow EN 0.5 us late. BELOW pulses high from 0.3 us to 1.3 us after the
* first enable's source edge, so the first settling ends with that pulse at
* 1.28 us after EN crosses half the rail, and the second is 0.5 us. The supply
* current is largest in the last off window (9 nA) and the last on window
* (8.1 uA).
.include tests/cases/monitor_standin.inc
icell vdd_cell 0 pwl(0 2n 23u 2n 23.01u 5n 37u 5n 37.01u 3n 50u 3n 50.01u 6.0u 70u 6.0u 70.01u 7.2u
+ 90u 7.2u 90.01u 6.1u 105u 6.1u 105.01u 6.3u 125u 6.3u 125.01u 6.2u 140u 6.2u 140.01u 9n
+ 150u 9n 150.01u 8.1u 170u 8.1u 170.01u 1n)
vglitch glitch 0 pwl(0 0 50.3u 0 50.31u {vdd} 51.3u {vdd} 51.31u 0)
vbelow_ok below_ok 0 1

.option method=gear reltol=1e-4
.include benches/monitor_measure.inc

.control
let ok = 1
let got = abs($high_trip_mv - 8.7) + abs($high_release_mv - 7.9)
let got = got + abs($low_trip_mv - 17.1) + abs($low_release_mv - 16.3)
if got > 0.04
  let ok = 0
end
if abs(settle1 - 1.28) + abs(settle2 - 0.5) > 0.02
  let ok = 0
end
* The delay line's output is read on the simulator's time steps, within 10 ns.
if abs(recovery1 - 2.5) > 0.03
  let ok = 0
end
if abs(recovery2 - 2.5) > 0.03
  let ok = 0
end
if abs(on - 8.1) > 0.01
  let ok = 0
end
if abs(off - 9) > 0.01
  let ok = 0
end
if abs(q1 - 0.9) + abs(q2 - 0.1) + abs(q3 + 0.6) + abs(q4 + 0.4) > 0.02
  let ok = 0
end
if ok = 1
  echo "PASS monitor figures, worst late and a pulse on the other output"
else
  echo "FAIL monitor figures, worst late and a pulse on the other output"
end
.endc
.end
