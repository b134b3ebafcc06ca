* CLOCK STOP BODY
* The channel bench at code 31 with CLK stopped once. The first stretch of clock
* gives clock_pulses pulses, a held level (high when stop_high is 1) follows
* from thold to tresume, and the clock runs again from tresume.
.param code=31
.param tramp=10u tclk=50u trst=60u tstart=65u
.param tlast={tclk+0.5u+clock_pulses*1u-0.5u*(1-stop_high)}
.param thold={tclk+0.5u+clock_pulses*1u}
.csparam tlast_edge={tlast}
.csparam tresume_edge={tresume}
.csparam tstop_run={tstop}
.csparam tmax_run={tmax}
.csparam cathodic_stop={cathodic_stop}

* SUPPLIES AND REFERENCES
vsup vdd 0 pwl(0 0 {tramp} {vdd})
vsupd vddd 0 pwl(0 0 {tramp} {vddd})
evref vref_src 0 vdd 0 0.5
rref vref_src vref 20
iref iref_pin 0 pwl(0 0 {tramp} 3u)
rirefp iref_pin 0 20meg

* LOGIC INPUTS AT VDDD
vclk clk_src clk_held pulse(0 {vddd} {tclk+0.5u} 50n 50n 450n 1u {clock_pulses})
vheld clk_held clk_late pwl(0 0 {thold} 0 {thold+50n} {vddd*stop_high} {tresume-0.5u} {vddd*stop_high} {tresume-0.45u} 0)
vlate clk_late 0 pulse(0 {vddd} {tresume} 50n 50n 450n 1u)
rclk clk_src clk 200
vrst rst_src 0 pwl(0 0 {trst} 0 {trst+2n} {vddd})
rrst rst_src rst_n 200
vstart start_src 0 pwl(0 0 {tstart} 0 {tstart+2n} {vddd} {tstart+2u} {vddd} {tstart+2.002u} 0)
rstart start_src start 200
rinsert insert_en 0 1k
.include benches/code_trim.inc

* ELECTRODE
vmeas elec elec_m 0
rs elec_m ech 8k
chelm ech vret 200n
rf ech vret 100meg
rret vret vref 0.1

* CHANNEL
xdut vdd 0 vddd iref_pin vref elec clk rst_n start c0 c1 c2 c3 c4
+ tn0 tn1 tn2 tn3 tn4 tp0 tp1 tp2 tp3 tp4 fault busy insert_en held stim_channel
cfault fault 0 50f
cbusy busy 0 50f
cheld held 0 50f

.option method=gear reltol=1e-4 klu
.control
save v(vdd) v(vddd) v(ech) v(vret) v(fault) v(busy) i(vmeas)
+ v(xdut.intrst) v(xdut.en_n) v(xdut.anodic_on) v(xdut.astop)
tran 200n $&tstop_run 0 $&tmax_run
let half = 0.5*v(vdd)[length(v(vdd))-1]
let halfd = 0.5*v(vddd)[length(v(vddd))-1]
let vch = v(ech) - v(vret)

* WATCHDOG
* The enable of the phase that was running must fall 1 to 10 us after the last edge.
let enable = v(xdut.en_n)*cathodic_stop + v(xdut.anodic_on)*(1 - cathodic_stop)
meas tran t_off when enable=$&half fall=1 td=$&tlast_edge
meas tran t_on when enable=$&half rise=1 td=$&tresume_edge
let watchdog_us = (t_off - tlast_edge)*1e6
let restart_us = (t_on - tresume_edge)*1e6
echo "watchdog_us = $&watchdog_us"
echo "restart_us = $&restart_us"

* CHARGE WHILE STOPPED
meas tran q_stop integ i(vmeas) from=$&tlast_edge to=$&tresume_edge
let stop_charge_nc = q_stop*1e9
echo "stop_charge_nc = $&stop_charge_nc"

* END OF THE CYCLE
meas tran t_release when v(xdut.intrst)=$&half fall=1
meas tran t_an_off when v(xdut.anodic_on)=$&half fall=last
let t_before = t_release - 0.5u
let t_after = t_an_off + 20u
let t_end = tstop_run - 0.5u
meas tran vch_before find vch at=$&t_before
meas tran vch_after find vch at=$&t_after
meas tran stop_max max v(xdut.astop) from=0 to=$&t_end
meas tran fault_end find v(fault) at=$&t_end
meas tran busy_end find v(busy) at=$&t_end
let residual = 200n*(vch_after - vch_before)*1e9
echo "residual_nc = $&residual"
echo "anodic_stop_max_v = $&stop_max"
echo "fault_end_v = $&fault_end"

* VERDICT
let ok = 1
if watchdog_us < 1 or watchdog_us > 10
  let ok = 0
end
if restart_us < 0 or restart_us > 2
  let ok = 0
end
if fault_end < halfd or busy_end > halfd
  let ok = 0
end
if ok = 1
  echo "PASS enable off within 1 to 10 us of the last edge, cycle ends with FAULT"
else
  echo "FAIL enable off within 1 to 10 us of the last edge, or cycle ends without FAULT"
end
.endc
