stim comparator trip to DAC off at full scale
.param rout=8k
.param tramp=1u trdy=1.5u tset=3u tstep=14u tstop=17u
.param overdrive=10m slope=9.1k

* SUPPLIES AND REFERENCES
* The rail ramps up from 0 V, so the run starts from a known state rather than
* from an operating point with a bistable latch in it.
vsup vdd 0 pwl(0 0 {tramp} {vdd})
vref vref_src 0 pwl(0 0 {tramp} {vdd/2})
rref vref_src vref 20

* LATCH RESET
* The supply monitor holds the latch reset (RDY low) until the rail is up.
vrdy rdy_src 0 pwl(0 0 {trdy} 0 {trdy+2n} {vdd})
rrdy rdy_src rdy 200

* ANODIC LATCH SET
* anodic_set as the level shifter gives it, through 200 ohm with 2 ns edges
vset set_src 0 pwl(0 0 {tset} 0 {tset+2n} {vdd} {tset+1u} {vdd} {tset+1.002u} 0)
rset set_src aset 200
vtrim_hi trim_hi_src 0 pwl(0 0 {tramp} {vdd})
rtrim_hi trim_hi_src trim_hi 1k

* STEP COPY
* OUT sits 50 mV above SUM and steps to 10 mV below it; it reaches SUM through
* the integrator's output impedance near 1 MHz (about 8 kOhm) and the OUT wire load.
vout_step out_step_src 0 pwl(0 0 {tramp} {vdd/2+50m} {tstep} {vdd/2+50m} {tstep+2n} {vdd/2-overdrive})
rout_step out_step_src out_step {rout}
xstep vdd vref aset rdy trim_hi out_step elec_step ech_step trip_path

* RAMP COPY
* OUT falls through SUM at 9.1 mV/us, crossing it at tstep
vout_ramp out_ramp_src 0 pwl(0 0 {tramp} {vdd/2+50m} {tstep-50m/slope} {vdd/2+50m} {tstep+20m/slope} {vdd/2-20m})
rout_ramp out_ramp_src out_ramp {rout}
xramp vdd vref aset rdy trim_hi out_ramp elec_ramp ech_ramp trip_path

* ONE COPY OF THE PATH
* bias, comparator, latch and the P path at full scale into the electrode
.subckt trip_path vdd vref aset rdy trim_hi out elec ech
iref iref_pin 0 pwl(0 0 {tramp} 3u)
rirefp iref_pin 0 20meg
xbias vdd 0 iref_pin 0 idacp vdd ibstp 0 icmp 0 0 irepp bias
xcmp vdd 0 sum out trip icmp comparator
xlatch vdd 0 aset trip 0 rdy anodic_q anodic_off latch
* The watchdog's timers are held empty by both heartbeat inputs at VDD and get
* no current, and INSB at VDD is insert_p low, so its gates pass and only their
* delay is in the path.
xwd vdd 0 vdd vdd vdd vdd 0 anodic_off vdd rdy en_n anodic_on stop_flag clock_watchdog
xdacp vdd 0 com_p idacp anodic_on vdd vdd vdd vdd vdd dac_p
xsplitp vdd 0 com_p tap_p main_p sum anodic_on irepp 0 0 0 0 trim_hi splitter_p
xboostp vdd 0 tap_p main_p elec anodic_on ibstp booster_p
rsum sum vref 50
xwout out 0 cparasitic c=100f
xwsum sum 0 cparasitic c=150f
xwelec elec 0 cparasitic c=400f
xwan anodic_on 0 cparasitic c=120f
vmeas elec elec_m 0
rs elec_m ech 8k
chelm ech vret 200n
rf ech vret 100meg
rret vret vref 0.1
.ends

.option method=gear reltol=1e-4 klu
.include benches/trip_measure.inc
.csparam tstep_at={tstep}
.csparam tstop_run={tstop}
.end
