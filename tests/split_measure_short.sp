split figures on a run that ends inside the window, which must stop the run
.csparam t_enable=5u
.csparam t_disable=105u
.csparam t_stop=115u

* The run ends 10 us after disable, short of the 20 us that the window needs.
itap 0 tap pwl(0 0 5u 0 5.001u 0.7u 105u 0.7u 107u 0)
vmtap tap 0 0
ielec 0 elec pwl(0 0 5u 0 5.001u 90u 105u 90u 106u 0)
vmelec elec 0 0

.include benches/split_measure.inc

* Reached without an error only if the measurement used a cut window.
.control
echo "PASS split figures although the run ends early"
.endc
.end
