* TRIP FIGURES
* Shared by the trip bench and its measurement tests. Each copy of the path
* is an instance (xstep, xramp) with its SUM node and its electrode current
* through vmeas; OUT is out_step or out_ramp. tstep_at is when OUT crosses SUM.
.control
save v(out_step) v(out_ramp) i(v.xstep.vmeas) i(v.xramp.vmeas) v(xstep.sum) v(xramp.sum)
tran 1n $&tstop_run 0 5n
let istep = i(v.xstep.vmeas)
let iramp = i(v.xramp.vmeas)
let dstep = v(out_step) - v(xstep.sum)
let dramp = v(out_ramp) - v(xramp.sum)
* on-current taken before the ramp starts to fall
let t_pre = tstep_at - 6u
meas tran ion_step find istep at=$&t_pre
meas tran ion_ramp find iramp at=$&t_pre
let i10_step = 0.1*ion_step
let i10_ramp = 0.1*ion_ramp
* edges are searched from t_pre on, after the rail ramp and the latch set
meas tran tx_step when dstep=0 fall=1 from=$&t_pre
meas tran tx_ramp when dramp=0 fall=1 from=$&t_pre
meas tran toff_step when istep=$&i10_step fall=1 from=$&t_pre
meas tran toff_ramp when iramp=$&i10_ramp fall=1 from=$&t_pre
let trip = (toff_step - tx_step)*1e9
let trip_ramp = (toff_ramp - tx_ramp)*1e9
let ion = ion_step*1e6
echo "ion_ua = $&ion"
echo "trip_ns = $&trip"
echo "trip_ramp_ns = $&trip_ramp"
.endc
