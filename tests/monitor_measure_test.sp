monitor figures on known waveforms, largest currents early
.param vdd=3.3 vddd=1.2
.param edge_up=13.4m edge_up_off=13.4m edge_down=9.2m edge_down_off=9.2m notch=0 settle_delay=0.8u rec_delay=1.5u
.param q_on1=0.5p q_off1=-0.3p q_on2=-0.2p q_off2=0.7p

* The edges lie at +13.4 mV and -9.2 mV on the sweep's grid. Each output follows
* ELEC 1.5 us late and EN 0.8 us late, so recovery is 1.5 us and settling 0.8 us.
* The charges are +0.5, -0.3, -0.2 and +0.7 pC, each pushing ELEC away from the
* edge it sits beyond. The supply current is 5 nA in the second off window (2, 3 and 1 nA in the
* others) and 7.2 uA in the second on window (6.0 to 6.4 uA in the others).
.include tests/cases/monitor_standin.inc
icell vdd_cell 0 pwl(0 2n 23u 2n 23.01u 5n 37u 5n 37.01u 3n 50u 3n 50.01u 6.0u 70u 6.0u 70.01u 7.2u
+ 90u 7.2u 90.01u 6.1u 105u 6.1u 105.01u 6.3u 125u 6.3u 125.01u 6.2u 140u 6.2u 140.01u 1n
+ 150u 1n 150.01u 6.4u 170u 6.4u 170.01u 1n)
vglitch glitch 0 0
vbelow_ok below_ok 0 1

.option method=gear reltol=1e-4
.include benches/monitor_measure.inc

.control
let ok = 1
let got = abs($high_trip_mv - 13.4) + abs($high_release_mv - 13.4)
let got = got + abs($low_trip_mv - 9.2) + abs($low_release_mv - 9.2)
if got > 0.04
  let ok = 0
end
if abs(settle1 - 0.8) + abs(settle2 - 0.8) > 0.02
  let ok = 0
end
* The delay line's output is read on the simulator's time steps, within 10 ns.
if abs(recovery1 - 1.5) > 0.03
  let ok = 0
end
if abs(recovery2 - 1.5) > 0.03
  let ok = 0
end
if abs(on - 7.2) > 0.01
  let ok = 0
end
if abs(off - 5) > 0.01
  let ok = 0
end
if abs(q1 - 0.5) + abs(q2 + 0.3) + abs(q3 + 0.2) + abs(q4 - 0.7) > 0.02
  let ok = 0
end
if ok = 1
  echo "PASS monitor figures on known waveforms"
else
  echo "FAIL monitor figures on known waveforms"
end
.endc
.end
