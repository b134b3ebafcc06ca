* STAND-IN COMPARATOR AND LATCH
* TRIP crosses half the rail where OUT - SUM equals vos, over a 1 mV transition,
* and ANODIC_ON falls 40 ns after TRIP rises. The deck sets vos.
.param vdd=2.9 tset=2u tramp=4u slope=9.1k
.csparam tset_at={tset}
.csparam tramp_at={tramp}
vdd vdd 0 {vdd}
vref vref 0 {vdd/2}
rsum sum vref 50
vramp ramp_src vref pwl(0 50m {tramp} 50m {tramp+70m/slope} -20m)
vsweep out ramp_src 0
btrip trip 0 v = {vdd/2}*(1 + tanh((v(sum) + vos - v(out))/1m))
tlatch trip 0 tripd 0 z0=50 td=40n
rlatch tripd 0 50
banode anodic_on 0 v = {vdd} - v(tripd)
