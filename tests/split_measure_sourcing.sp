split figures on known currents, sourcing phase
.csparam t_enable=5u
.csparam t_disable=105u
.csparam t_stop=125u

* Both currents flow against their meters: the tap carries -0.68 uA and the
* electrode -92 uA, with the same edges as the sinking case. The share is 0.97328/132, so the figure is
* -2.6723 %.
itap tap 0 pwl(0 0 5u 0 5.001u 0.68u 105u 0.68u 107u 0)
vmtap tap 0 0
ielec elec 0 pwl(0 0 5u 0 5.001u 92u 105u 92u 106u 0)
vmelec elec 0 0

.include benches/split_measure.inc

.control
if abs(error + 2.6723) < 0.002
  echo "PASS split figures on known currents of the other sign"
else
  echo "FAIL split figures on known currents of the other sign"
end
.endc
.end
