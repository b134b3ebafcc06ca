* CODE CHECK
* The integrator swings about 0.91 V at every code, the comparator ends the
* anodic phase within 15 us of 100 us, and the residual stays within 20 pC
* plus 3 % of the cathodic charge.
.include benches/channel_measure.inc
.control
let swing_wave = v(xdut.out) - v(xdut.sum)
meas tran swing max swing_wave from=$&t_cath_on to=$&t_an_on
echo "out_swing_v = $&swing"
let residual_bound = 0.02 + 0.03*abs(cathodic)
echo "residual_bound_nc = $&residual_bound"

let swing_ok = (swing ge 0.8) * (swing le 1.0)
let anodic_ok = (anodic ge 85) * (anodic le 115)
let residual_ok = abs(residual) le residual_bound
let ended_ok = ended eq 1
let code_ok = swing_ok * anodic_ok * residual_ok * ended_ok
echo "code_check = $&code_ok (swing $&swing_ok, anodic $&anodic_ok, residual $&residual_ok, comparator end $&ended_ok)"
.endc
