* The stage is still running when the record ends: BUSY never falls.
.param tstart=65u tstop=215u
.subckt fake_channel
van anodic_on 0 pwl(0 0 81u 0 81.01u 3.3 101u 3.3 101.01u 0)
ven en_n 0 0
.ends
vbusy busy 0 pwl(0 0 66u 0 66.01u 1.2)
vheld held 0 0
vfault fault 0 0
vech ech 0 pwl(0 1.636 81u 1.636 101u 1.6367)
