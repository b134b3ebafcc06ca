* CODE 1 WITH THE P TAP SHARE 1.9 TIMES TOO HIGH
* Release at 10 us, 3 uA cathodic from 11 to 111 us (0.3 nC), and 3 uA anodic
* from 121 us until the comparator ends it at 174 us, because the integrator
* sees 1.9 times the anodic charge. OUT swings 0.91 V above SUM and returns to
* it at the end. C_H ends 0.705 mV below its start (-0.141 nC).
.param ch=200n tstop=200u
.csparam ch_value={ch}
.csparam tstop_run={tstop}

.subckt fake_channel
vintrst intrst 0 pwl(0 3.3 10u 3.3 10.01u 0 180u 0 180.01u 3.3)
ven en_n 0 pwl(0 0 11u 0 11.01u 3.3 111u 3.3 111.01u 0)
van anodic_on 0 pwl(0 0 121u 0 121.01u 3.3 174u 3.3 174.01u 0)
vastop astop 0 0
vtrip trip 0 pwl(0 0 173.95u 0 173.96u 3.3 175u 3.3 175.01u 0)
vcomn com_n 0 pwl(0 0 11u 0 11.01u 0.25 111u 0.25 111.01u 0)
vcomp com_p 0 pwl(0 3.3 121u 3.3 121.01u 3.0 174u 3.0 174.01u 3.3)
vsum sum 0 1.65
vout out 0 pwl(0 1.65 11u 1.65 111u 2.56 121u 2.56 174u 1.65 200u 1.65)
.ends

xdut fake_channel
vsup vdd 0 3.3
vsupd vddd 0 1.2
iload vdd 0 90u
vfault fault 0 0
vbusy busy 0 0
velec elec 0 1.65
vmeas elec elec_m 0
ie elec_m 0 pwl(0 0 11u 0 11.01u -3u 111u -3u 111.01u 0 121u 0 121.01u 3u 174u 3u 174.01u 0)
vvret vret 0 1.65
vech ech 0 pwl(0 1.65 11u 1.65 111u 1.6485 121u 1.6485 174u 1.649295 200u 1.649295)
