capacitor array at every code from 1 to 31 at tt
.include tests/cases/channel_tt.inc
.param code=1
.param tload=0.5u trelease=2u tin=22u tint=10u tend=57u
.param bit0={floor(code/1)-2*floor(code/2)}
.param bit1={floor(code/2)-2*floor(code/4)}
.param bit2={floor(code/4)-2*floor(code/8)}
.param bit3={floor(code/8)-2*floor(code/16)}
.param bit4={floor(code/16)-2*floor(code/32)}
* The tap current of a phase at this code, delivered in a tenth of the time, so
* the swing is near 0.91 V at every code. At code 1 the feedback factor is about
* 1/32 and the loop's time constant about 4 us, so the swing is read 25 us
* after the input ends and its start 20 us after the reset opens.
.param iin={code*227n}
.csparam tin_at={tin}
.csparam tint_at={tint}
.csparam tend_at={tend}
.csparam trelease_at={trelease}

* SUPPLY, REFERENCE AND BIAS
vsup vdd 0 {vdd}
evref vref_src 0 vdd 0 0.5
rref vref_src vref 20
iref iref_pin 0 3u
rirefp iref_pin 0 20meg
xbias vdd 0 iref_pin idacn idacp ibstn ibstp iint icmp imon irepn irepp bias
vtie_n idacn 0 0
vtie_m imon 0 0
vtie_r irepn 0 0
vtie_p idacp vdd 0
vtie_b ibstn vdd 0
vtie_s ibstp 0 0
vtie_q irepp vdd 0

* CODE BITS AND RESET
* The bits rise with the reset closed, as in LOAD, and reach the array through
* 1 kOhm with 20 ns edges. The reset opens at trelease.
vb0 b0s 0 pwl(0 0 {tload} 0 {tload+20n} {vdd*bit0})
vb1 b1s 0 pwl(0 0 {tload} 0 {tload+20n} {vdd*bit1})
vb2 b2s 0 pwl(0 0 {tload} 0 {tload+20n} {vdd*bit2})
vb3 b3s 0 pwl(0 0 {tload} 0 {tload+20n} {vdd*bit3})
vb4 b4s 0 pwl(0 0 {tload} 0 {tload+20n} {vdd*bit4})
rb0 b0s b0 1k
rb1 b1s b1 1k
rb2 b2s b2 1k
rb3 b3s b3 1k
rb4 b4s b4 1k
vrst rst_src 0 pwl(0 {vdd} {trelease} {vdd} {trelease+5n} 0)
rrst rst_src rst 200

* INPUT CURRENT
* Sunk from SUM as the N tap does, through 100 MOhm and 1 pF of source impedance
iin sum_in 0 pwl(0 0 {tin} 0 {tin+20n} {iin} {tin+tint} {iin} {tin+tint+20n} 0)
rin sum_in sum 1k
rsrc sum_in vref 100meg
csrc sum_in vref 1p

* INTEGRATOR AND ITS COMPARATOR
xint vdd 0 vref sum out rst b0 b1 b2 b3 b4 iint integrator
xcmp vdd 0 sum out trip icmp comparator
xwt trip 0 cparasitic c=20f

* UNIT REFERENCE
* A lone unit charged by 1 pC gives the unit capacitance at this corner.
iunit 0 unit pwl(0 0 {tin} 0 {tin+20n} 1u {tin+1u} 1u {tin+1.02u} 0)
xunit unit 0 cap_cmim w=40.77u l=40.77u
runit unit 0 1t

.option method=gear reltol=1e-4
.control
save v(out) v(sum) v(unit)
set worst = 0
set failed_codes = ""
let index = 0
while index < 31
  let value = index + 1
  alterparam code = $&value
  reset
  tran 200n $&tend_at
  let t_start = tin_at - 0.1u
  let t_read = tend_at - 0.1u
  let t_unit = tin_at + 2u
  meas tran out_start find v(out) at=$&t_start
  meas tran sum_start find v(sum) at=$&t_start
  meas tran out_end find v(out) at=$&t_read
  meas tran sum_end find v(sum) at=$&t_read
  meas tran unit_v find v(unit) at=$&t_unit
  let swing = (out_end - sum_end) - (out_start - sum_start)
  let expected = 227n*tint_at*unit_v/1p
  let error_pct = 100*(swing/expected - 1)
  echo "code $&value swing_v = $&swing expected_v = $&expected error_pct = $&error_pct"
  let error_abs = abs(error_pct)
  if error_abs > $worst
    set worst = "$&error_abs"
  end
  let index = index + 1
  destroy all
end

* VERDICT
* A missing unit at code 31 moves the swing by 3.3 %, a swapped bit by half or more.
echo "swing_error_max_pct = $worst"
let worst_value = $worst
if worst_value < 1.5
  echo "PASS swing within 1.5 % of its expected value at every code"
else
  echo "FAIL swing off its expected value at some code"
end
.endc
.end
