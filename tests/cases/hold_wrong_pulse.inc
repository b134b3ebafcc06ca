* START at 65 us with C_H 15 mV above VREF; three sink pulses of 0.7 mV, then a
* source pulse that lifts C_H again; BUSY falls at 201 us with HELD low.
.param tstart=65u tstop=215u
.subckt fake_channel
van anodic_on 0 pwl(0 0 171u 0 171.01u 3.3 191u 3.3 191.01u 0)
ven en_n 0 pwl(0 0 81u 0 81.01u 3.3 101u 3.3 101.01u 0 111u 0 111.01u 3.3 131u 3.3 131.01u 0
+ 141u 0 141.01u 3.3 161u 3.3 161.01u 0)
.ends
vbusy busy 0 pwl(0 0 66u 0 66.01u 1.2 201u 1.2 201.01u 0)
vheld held 0 0
vfault fault 0 0
vech ech 0 pwl(0 1.665 81u 1.665 101u 1.6643 111u 1.6643 131u 1.6636 141u 1.6636 161u 1.6629
+ 171u 1.6629 191u 1.6636)
