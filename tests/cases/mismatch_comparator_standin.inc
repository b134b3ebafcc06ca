* STAND-IN COMPARATOR AND LATCH
* TRIP crosses half the rail where OUT - SUM equals vos, over a 1 mV transition,
* and ANODIC_ON falls 40 ns after TRIP rises. The deck sets vos, and window = 1
* pulls TRIP low again while OUT is 4 mV to 6 mV below SUM.
.param vdd=2.9 tset=3u tramp=5u slope=9.1k
.csparam tset_at={tset}
.csparam tramp_at={tramp}
vdd_dc vdd vdd_ramp {vdd}
vdd_ramp vdd_ramp 0 pwl(0 0 1u {vdd})
vref_dc vref vref_ramp {vdd/2}
vref_ramp vref_ramp 0 pwl(0 0 1u {vdd/2})
iref_dc iref 0 3u
riref iref 0 100k
rsum sum vref 50
vramp ramp_src vref pwl(0 50m {tramp} 50m {tramp+70m/slope} -20m)
vsweep out ramp_src 0
btrip trip 0 v = {vdd/2}*(1 + tanh((v(sum) + vos - v(out))/1m))
+ *(1 - {window}*0.5*(tanh((v(out) - v(sum) + 6m)/0.5m) - tanh((v(out) - v(sum) + 4m)/0.5m)))
tlatch trip 0 tripd 0 z0=50 td=40n
rlatch tripd 0 50
banode anodic_on 0 v = {vdd} - v(tripd)
