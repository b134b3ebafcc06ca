* POWER-UP BENCH BODY
.param code=31
.param trelease=750u tstop=770u
.csparam tstop_run={tstop}

* SUPPLIES AND REFERENCES
* Each rail ramps in 100 us; VREF and IREF follow VDD.
vsup vdd 0 pwl(0 0 {tvdd} 0 {tvdd+tramp} {vdd})
vsupd vddd 0 pwl(0 0 {tvddd} 0 {tvddd+tramp} {vddd})
evref vref_src 0 vdd 0 0.5
rref vref_src vref 20
iref iref_pin 0 pwl(0 0 {tvdd} 0 {tvdd+tramp} 3u)
rirefp iref_pin 0 20meg

* LOGIC INPUTS
* The host starts the clock 5 us before it releases RST_N, once both rails
* are up.
vclk clk_src 0 pulse(0 {vddd} {trelease-5u} 50n 50n 450n 1u)
rclk clk_src clk 200
vrst rst_src 0 pwl(0 0 {trelease} 0 {trelease+2n} {vddd})
rrst rst_src rst_n 200
rstart start 0 1k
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
.option method=gear reltol=1e-4

.control
save v(vdd) v(vddd) v(ech) v(vret) v(xdut.rdy) v(xdut.en_n) v(xdut.anodic_on)
tran 1u $&tstop_run
let vch = v(ech) - v(vret)
let qch = abs(vch)*200n*1e9
meas tran charge_nc max qch
let t_end = tstop_run - 1u
meas tran rdy_after find v(xdut.rdy) at=$&t_end
* A run that stopped early has no figure at the end, so it fails here too.
let t_last = time[length(time)-1]
let ok = 1
if t_last < t_end
  let ok = 0
end
if charge_nc >= 0.1
  let ok = 0
end
if rdy_after < 0.5*v(vdd)[length(v(vdd))-1]
  let ok = 0
end
if ok = 1
  echo "PASS electrode charge at power-up below 0.1 nC, channel released after RST_N"
else
  echo "FAIL electrode charge at power-up or release of the channel"
end
.endc
.csparam trelease_at={trelease}
