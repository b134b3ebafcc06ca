* CLOCK WATCHDOG BLOCK TEST BODY
* The heartbeat (CLK divided by 8, so 125 kHz) stops low at 36 us for 20 us with
* the integrator reset open, then high at 80 us for 20 us with the reset
* closed. ANOFF rises at 117 us and stays high. The heartbeat stops for good
* after 116 us, and insert_p comes as a source pulse from 118 to 120 us, again
* from 121 to 123 us with RDY low, and from 126 to 128 us, after the stop has
* tripped. Only the first pulse may turn ANON on.
.param tramp=5u tstop=130u
.csparam tstop_run={tstop}

* SUPPLIES AND BIAS
vsup vdd 0 pwl(0 0 {tramp} {vdd})
vsupd vddd 0 pwl(0 0 {tramp} {vddd})
vwd vdd vdd_wd 0
iref iref_pin 0 pwl(0 0 {tramp} 3u)
rirefp iref_pin 0 20meg
xbias vdd 0 iref_pin idacn idacp ibstn ibstp iint icmp imon irepn irepp bias
vtie_n idacn 0 0
vtie_i iint 0 0
vtie_c icmp 0 0
vtie_r irepn 0 0
vtie_p idacp vdd 0
vtie_b ibstn vdd 0
vtie_s ibstp 0 0
vtie_q irepp vdd 0
xmon vdd 0 vddd imon vdd 0 0 rdy en_mon intrst_mon pb supply_monitor

* HEARTBEAT AT VDDD
* Three stretches of heartbeat and a held high level, summed in series, reach
* the level shifter through 200 ohm with 50 ns edges, as from the sequencer's
* output buffer.
vbeata beat_a 0 pulse(0 {vddd} 8u 50n 50n 3.95u 8u 4)
vbeatb beat_b beat_a pulse(0 {vddd} 56u 50n 50n 3.95u 8u 3)
vbeatc beat_c beat_b pwl(0 0 80u 0 80.05u {vddd} 100u {vddd} 100.05u 0)
vbeatd beat_src beat_c pulse(0 {vddd} 104u 50n 50n 3.95u 8u 2)
rbeat beat_src beat 200
xlubeat vdd_wd vddd 0 beat beat_hv beat_hv_n level_up

* VDD-DOMAIN INPUTS
* Monitor enable held high, latch set until ANOFF rises, integrator reset open
* from 10 us to 64 us.
ven en_src 0 pwl(0 0 {tramp} {vdd})
ren en_src enin 200
vanoff anoff_src 0 pwl(0 0 117u 0 117.002u {vdd})
ranoff anoff_src anoff 200
vintrst intrst_src 0 pwl(0 0 {tramp} {vdd} 10u {vdd} 10.002u 0 64u 0 64.002u {vdd})
rintrst intrst_src intrst 200

* SOURCE PULSES AT VDDD
vins ins_src 0 pwl(0 0 118u 0 118.05u {vddd} 120u {vddd} 120.05u 0 121u 0 121.05u {vddd} 123u {vddd}
+ 123.05u 0 126u 0 126.05u {vddd} 128u {vddd} 128.05u 0)
rins ins_src ins 200
xluins vdd vddd 0 ins ins_hv insb level_up

* READY
* The supply monitor above never sees RST_N low, so its RDY stays low. The
* watchdog's RDY comes from its own source, high from 8 us but for 120.5 to 123.5 us.
vrdy rdy_src 0 pwl(0 0 8u 0 8.002u {vdd} 120.5u {vdd} 120.502u 0 123.5u 0 123.502u {vdd})
rrdy rdy_src rdy_wd 200

* WATCHDOG AND ITS LOADS
xwd vdd_wd 0 beat_hv beat_hv_n pb intrst enin anoff insb rdy_wd enout anon flag clock_watchdog
xwenn enout 0 cparasitic c=200f
xwan anon 0 cparasitic c=200f
xldstop vdd vddd 0 flag flag_lv level_down

.option method=gear reltol=1e-4
.control
save v(vdd) v(vddd) v(beat) v(enout) v(anon) v(flag) v(anoff) v(ins) i(vwd)
tran 100n $&tstop_run
let half = 0.5*v(vdd)[length(v(vdd))-1]
let halfd = 0.5*v(vddd)[length(v(vddd))-1]

* STOP WITH THE HEARTBEAT LOW
meas tran t_last_low when v(beat)=$&halfd fall=4
meas tran t_en_off when v(enout)=$&half fall=1 td=37u
meas tran t_an_off when v(anon)=$&half fall=1 td=37u
meas tran t_resume_low when v(beat)=$&halfd rise=1 td=55u
meas tran t_en_on when v(enout)=$&half rise=1 td=55u
meas tran t_an_on when v(anon)=$&half rise=1 td=55u
let stop_low = t_en_off
if t_an_off > stop_low
  let stop_low = t_an_off
end
let watchdog_low_us = (stop_low - t_last_low)*1e6
let restart = t_en_on
if t_an_on > restart
  let restart = t_an_on
end
let restart_low_ns = (restart - t_resume_low)*1e9
echo "watchdog_low_us = $&watchdog_low_us"
echo "restart_low_ns = $&restart_low_ns"

* STOP WITH THE HEARTBEAT HIGH
meas tran t_last_high when v(beat)=$&halfd rise=1 td=79u
meas tran t_en_off2 when v(enout)=$&half fall=1 td=81u
meas tran t_an_off2 when v(anon)=$&half fall=1 td=81u
meas tran t_resume_high when v(beat)=$&halfd fall=1 td=99u
meas tran t_en_on2 when v(enout)=$&half rise=1 td=99u
meas tran t_an_on2 when v(anon)=$&half rise=1 td=99u
let stop_high = t_en_off2
if t_an_off2 > stop_high
  let stop_high = t_an_off2
end
let watchdog_high_us = (stop_high - t_last_high)*1e6
let restart = t_en_on2
if t_an_on2 > restart
  let restart = t_an_on2
end
let restart_high_ns = (restart - t_resume_high)*1e9
echo "watchdog_high_us = $&watchdog_high_us"
echo "restart_high_ns = $&restart_high_ns"

* ENABLES WHILE THE HEARTBEAT RUNS
meas tran en_run1 min v(enout) from=14u to=36u
meas tran an_run1 min v(anon) from=14u to=36u
meas tran en_run2 min v(enout) from=57u to=80u
meas tran an_run2 min v(anon) from=57u to=80u
meas tran en_run3 min v(enout) from=101u to=116.5u
let run_min = en_run1
if an_run1 < run_min
  let run_min = an_run1
end
if en_run2 < run_min
  let run_min = en_run2
end
if an_run2 < run_min
  let run_min = an_run2
end
if en_run3 < run_min
  let run_min = en_run3
end
echo "running_enable_min_v = $&run_min"

* FLAG
meas tran flag_held find v(flag) at=63u
meas tran flag_cleared find v(flag) at=66u
meas tran flag_closed max v(flag) from=66u to=116u
echo "flag_held_v = $&flag_held"
echo "flag_closed_v = $&flag_closed"

* GATE DELAY AND CURRENT
meas tran anon_gate trig v(anoff) val=$&half rise=1 targ v(anon) val=$&half fall=1 td=116u
let anon_gate_ns = anon_gate*1e9
echo "anon_gate_ns = $&anon_gate_ns"
meas tran i_watchdog avg i(vwd) from=58u to=74u
let iq_watchdog_ua = i_watchdog*1e6
echo "iq_watchdog_ua = $&iq_watchdog_ua"

* SOURCE PULSES
meas tran t_ins_rise when v(ins)=$&halfd rise=1 td=118u
meas tran t_an_ins_on when v(anon)=$&half rise=1 td=118u
meas tran t_ins_fall when v(ins)=$&halfd fall=1 td=118u
meas tran t_an_ins_off when v(anon)=$&half fall=1 td=118u
let insert_on_ns = (t_an_ins_on - t_ins_rise)*1e9
let insert_off_ns = (t_an_ins_off - t_ins_fall)*1e9
echo "insert_on_ns = $&insert_on_ns"
echo "insert_off_ns = $&insert_off_ns"
meas tran an_insert min v(anon) from=118.5u to=119.9u
meas tran an_insert_unready max v(anon) from=120.9u to=123.5u
meas tran an_insert_stopped max v(anon) from=125.5u to=130u
echo "insert_enable_min_v = $&an_insert"
echo "insert_unready_max_v = $&an_insert_unready"
echo "insert_stopped_max_v = $&an_insert_stopped"

* VERDICT
let ok = 1
if watchdog_low_us < 1 or watchdog_low_us > 10 or watchdog_high_us < 1 or watchdog_high_us > 10
  let ok = 0
end
if restart_low_ns < 0 or restart_low_ns > 500 or restart_high_ns < 0 or restart_high_ns > 500
  let ok = 0
end
if run_min < half
  let ok = 0
end
if flag_held < half or flag_cleared > half or flag_closed > half
  let ok = 0
end
if anon_gate_ns > 10
  let ok = 0
end
if insert_on_ns < 0 or insert_on_ns > 100 or insert_off_ns < 0 or insert_off_ns > 100
  let ok = 0
end
if an_insert < half or an_insert_unready > half or an_insert_stopped > half
  let ok = 0
end
if ok = 1
  echo "PASS clock watchdog: enables off 1 to 10 us into a stop, back with the heartbeat, flag only with the reset open, source pulses pass only when ready and not stopped"
else
  echo "FAIL clock watchdog"
end
.endc
