split figures on known currents, sinking phase
.csparam t_enable=5u
.csparam t_disable=105u
.csparam t_stop=125u

* The tap carries 0.7 uA and the electrode 90 uA from 5 us to 105 us; the tap
* then falls to zero in 2 us and the electrode in 1 us, so the window holds
* 70.700 pC and 9044.955 pC. The 10 uA pulse at 2 us lies before enable and
* must not count. The share is 1.0238/132, so the figure is +2.3772 %.
itap 0 tap pwl(0 0 2u 0 2.001u 10u 3u 10u 3.001u 0 5u 0 5.001u 0.7u 105u 0.7u 107u 0)
vmtap tap 0 0
ielec 0 elec pwl(0 0 5u 0 5.001u 90u 105u 90u 106u 0)
vmelec elec 0 0

.include benches/split_measure.inc

.control
if abs(error - 2.3772) < 0.002
  echo "PASS split figures on known currents"
else
  echo "FAIL split figures on known currents"
end
.endc
.end
