* START at 65 us; four source pulses of 20 us, 30 us apart, from 81 us, each
* lifting C_H by 0.7 mV from -14 mV; BUSY falls and HELD rises at 201 us.
.param tstart=65u tstop=215u
.subckt fake_channel
van anodic_on 0 pwl(0 0 81u 0 81.01u 3.3 101u 3.3 101.01u 0 111u 0 111.01u 3.3 131u 3.3 131.01u 0
+ 141u 0 141.01u 3.3 161u 3.3 161.01u 0 171u 0 171.01u 3.3 191u 3.3 191.01u 0)
ven en_n 0 0
.ends
vbusy busy 0 pwl(0 0 66u 0 66.01u 1.2 201u 1.2 201.01u 0)
vheld held 0 pwl(0 0 201u 0 201.01u 1.2)
vfault fault 0 0
vech ech 0 pwl(0 1.636 81u 1.636 101u 1.6367 111u 1.6367 131u 1.6374 141u 1.6374 161u 1.6381
+ 171u 1.6381 191u 1.6388)
