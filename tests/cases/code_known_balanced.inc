* CODE 1, BALANCED WITHIN THE BOUND
* Release at 10 us, 3 uA cathodic from 11 to 111 us (0.3 nC), and 3 uA anodic
* from 121 us until the comparator ends it at 221 us, with the splitters in
* balance. OUT swings 0.91 V above SUM and returns to it at the end. C_H ends
* 0.125 mV above its start (+0.025 nC), inside 20 pC plus 3 % but not 20 pC.
.param ch=200n tstop=250u
.csparam ch_value={ch}
.csparam tstop_run={tstop}

.subckt fake_channel
vintrst intrst 0 pwl(0 3.3 10u 3.3 10.01u 0 230u 0 230.01u 3.3)
ven en_n 0 pwl(0 0 11u 0 11.01u 3.3 111u 3.3 111.01u 0)
van anodic_on 0 pwl(0 0 121u 0 121.01u 3.3 221u 3.3 221.01u 0)
vastop astop 0 0
vtrip trip 0 pwl(0 0 220.95u 0 220.96u 3.3 222u 3.3 222.01u 0)
vcomn com_n 0 pwl(0 0 11u 0 11.01u 0.25 111u 0.25 111.01u 0)
vcomp com_p 0 pwl(0 3.3 121u 3.3 121.01u 3.0 221u 3.0 221.01u 3.3)
vsum sum 0 1.65
vout out 0 pwl(0 1.65 11u 1.65 111u 2.56 121u 2.56 221u 1.65 250u 1.65)
.ends

xdut fake_channel
vsup vdd 0 3.3
vsupd vddd 0 1.2
iload vdd 0 90u
vfault fault 0 0
vbusy busy 0 0
velec elec 0 1.65
vmeas elec elec_m 0
ie elec_m 0 pwl(0 0 11u 0 11.01u -3u 111u -3u 111.01u 0 121u 0 121.01u 3u 221u 3u 221.01u 0)
vvret vret 0 1.65
vech ech 0 pwl(0 1.65 11u 1.65 111u 1.6485 121u 1.6485 221u 1.650125 200u 1.650125)
