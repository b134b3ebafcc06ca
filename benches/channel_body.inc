* CHANNEL BENCH BODY
* Shared by the channel bench and the own tests that run the whole channel.
.param code=31 insert=0
.param ch=200n
.param tramp=10u tclk=50u trst=60u tstart=64.6u tstop=315u
.param treset=1
.csparam ch_value={ch}
.csparam tstop_run={tstop}

* SUPPLIES AND REFERENCES
* The rails ramp up from 0 V in 10 us, because the level shifters and the
* supply monitor hold state that an operating point would leave undecided.
vsup vdd 0 pwl(0 0 {tramp} {vdd})
vsupd vddd 0 pwl(0 0 {tramp} {vddd})
evref vref_src 0 vdd 0 0.5
rref vref_src vref 20
iref iref_pin 0 pwl(0 0 {tramp} 3u)
rirefp iref_pin 0 20meg

* LOGIC INPUTS AT VDDD
* Sources reach the pins through 200 ohm, with 50 ns clock edges. RST_N is held
* until the monitor's VDD power-on delay (about 30 us) has passed, and the clock
* starts shortly before it is released. treset applies RST_N again. START rises
* 100 ns after a rising clock edge, as the pin timing allows. At 65 us it met the
* clock's falling edge, where the extracted channel at ff_hot stalled at steps of a
* few picoseconds.
vclk clk_src 0 pulse(0 {vddd} {tclk+0.5u} 50n 50n 450n 1u)
rclk clk_src clk 200
vrst rst_src 0 pwl(0 0 {trst} 0 {trst+2n} {vddd} {treset} {vddd} {treset+2n} 0 {treset+2u} 0 {treset+2.002u} {vddd})
rrst rst_src rst_n 200
vstart start_src 0 pwl(0 0 {tstart} 0 {tstart+2n} {vddd} {tstart+2u} {vddd} {tstart+2.002u} 0)
rstart start_src start 200
vinsert insert_src 0 {vddd*insert}
rinsert insert_src insert_en 1k
.include benches/code_trim.inc

* ELECTRODE
vmeas elec elec_m 0
rs elec_m ech 8k
chelm ech vret {ch}
rf ech vret 100meg
rret vret vref 0.1

* CHANNEL
xdut vdd 0 vddd iref_pin vref elec clk rst_n start c0 c1 c2 c3 c4
+ tn0 tn1 tn2 tn3 tn4 tp0 tp1 tp2 tp3 tp4 fault busy insert_en held stim_channel
cfault fault 0 50f
cbusy busy 0 50f
cheld held 0 50f

.option method=gear reltol=1e-4 klu
