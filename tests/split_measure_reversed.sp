split figures with the tap meter reversed, which must stop the run
.csparam t_enable=5u
.csparam t_disable=105u
.csparam t_stop=125u

* The tap charge has the opposite sign of the electrode charge, so no share
* may be formed.
itap tap 0 pwl(0 0 5u 0 5.001u 0.7u 105u 0.7u 107u 0)
vmtap tap 0 0
ielec 0 elec pwl(0 0 5u 0 5.001u 90u 105u 90u 106u 0)
vmelec elec 0 0

.include benches/split_measure.inc

* Reached without an error only if the measurement formed a share.
.control
echo "PASS split figures although the tap meter is reversed"
.endc
.end
