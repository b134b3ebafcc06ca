Sequencer d_cosim smoke test
.param vddd=1.2

* SEQUENCER
* $ROOT is the project root, set by tests/ngspice.sh, and the .vvp is built there by
* iverilog -g2012 -o build/rtl/sequencer.vvp rtl/sequencer.sv
* d_cosim takes the module's ports in declaration order, and a bus most significant bit first.
.model sequencer_model d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/sequencer.vvp"]
aseq [clk_d rst_d por_d start_d code4_d code3_d code2_d code1_d code0_d latch_d stopped_d insert_d above_d below_d]
+ [codeq4_d codeq3_d codeq2_d codeq1_d codeq0_d cathodic_d set_d stop_d intreset_d busy_d fault_d beat_d mon_d insertp_d held_d]
+ sequencer_model

* BRIDGES
* A single threshold is used because a bridge with a band between in_low and in_high passes
* each clock edge through an unknown state, and Icarus takes 0-x and x-1 as two rising edges.
.model to_logic adc_bridge in_low={0.5*vddd} in_high={0.5*vddd}
.model to_vddd dac_bridge out_low=0 out_high={vddd} t_rise=5n t_fall=5n
ain [clk rst_n por_n start code4 code3 code2 code1 code0 latch_q clock_stopped insert_en above below]
+ [clk_d rst_d por_d start_d code4_d code3_d code2_d code1_d code0_d latch_d stopped_d insert_d above_d below_d]
+ to_logic
aout [codeq4_d codeq3_d codeq2_d codeq1_d codeq0_d cathodic_d set_d stop_d intreset_d busy_d fault_d beat_d mon_d insertp_d held_d]
+ [codeq4 codeq3 codeq2 codeq1 codeq0 cathodic_on anodic_set anodic_stop int_reset busy fault heartbeat mon_en insert_p held]
+ to_vddd

* OUTPUT LOADS
c4 codeq4 0 20f
c3 codeq3 0 20f
c2 codeq2 0 20f
c1 codeq1 0 20f
c0 codeq0 0 20f
ccath cathodic_on 0 20f
cset anodic_set 0 20f
cstop anodic_stop 0 20f
cint int_reset 0 20f
cbusy busy 0 20f
cfault fault 0 20f
cbeat heartbeat 0 20f
cmon mon_en 0 20f
cinsert insert_p 0 20f
cheld held 0 20f

* SUPPLY AND STIMULUS
* por_n falls after time zero, because d_cosim passes on no change made at time zero.
* A cycle at code 22, then INSERT_EN and a code-0 START at 262 us for a HOLD stage alone,
* with BELOW high for its first two captures.
vddd vddd 0 {vddd}
vclk clk_source 0 pulse(0 {vddd} 0.5u 5n 5n 495n 1u)
vrst rst_source 0 pwl(0 0 3u 0 3.005u {vddd})
vpor por_source 0 pwl(0 {vddd} 0.1u {vddd} 0.105u 0 1u 0 1.005u {vddd})
vstart start_source 0 pwl(0 0 10u 0 10.005u {vddd} 12u {vddd} 12.005u 0 262u 0 262.005u {vddd} 264u {vddd}
+ 264.005u 0)
vcode4 code4_source 0 pwl(0 0 2u 0 2.005u {vddd} 20u {vddd} 20.005u 0)
vcode3 code3_source 0 pwl(0 0 20u 0 20.005u {vddd} 256u {vddd} 256.005u 0)
vcode2 code2_source 0 pwl(0 0 2u 0 2.005u {vddd} 20u {vddd} 20.005u 0)
vcode1 code1_source 0 pwl(0 0 2u 0 2.005u {vddd} 20u {vddd} 20.005u 0)
vcode0 code0_source 0 pwl(0 0 20u 0 20.005u {vddd} 256u {vddd} 256.005u 0)
vinsert insert_source 0 pwl(0 0 256u 0 256.005u {vddd})
vbelow below_source 0 pwl(0 0 256u 0 256.005u {vddd} 320u {vddd} 320.005u 0)
rclk clk_source clk 100
rrst rst_source rst_n 100
rpor por_source por_n 100
rstart start_source start 100
rcode4 code4_source code4 100
rcode3 code3_source code3 100
rcode2 code2_source code2 100
rcode1 code1_source code1 100
rcode0 code0_source code0 100
rstopped clock_stopped 0 100
rinsert insert_source insert_en 100
rabove above 0 100
rbelow below_source below 100

* LATCH MODEL
* Set 300 ns after anodic_set, cleared 100 us after it or at once by anodic_stop.
.model set_delay d_buffer rise_delay=300n fall_delay=300n
.model clear_delay d_buffer rise_delay=100u fall_delay=100u
.model latch_model d_srlatch rise_delay=1n fall_delay=1n
.model low d_pulldown
.model high d_pullup
alow tie_low low
ahigh tie_high high
alatchin [anodic_set anodic_stop] [aset_d astop_d] to_logic
aset aset_d set_late set_delay
aclear aset_d clear_late clear_delay
alatch set_late clear_late tie_high tie_low astop_d latch_d_model latch_n latch_model
alatchout [latch_d_model] [latch_q] to_vddd
clatch latch_q 0 20f

.control
set num_threads=1
tran 10n 350u

* MEASUREMENTS
let half = 0.6
let release_clocks = -1
let load_us = -1
let cathodic_us = -1
let gap_us = -1
let set_us = -1
let end_delay_us = -1
let done_us = -1
let code_word = -1
let stop_max = -1
let fault_max = -1
let busy_end = -1
meas tran load_time trig v(codeq4) val=0.6 rise=1 targ v(int_reset) val=0.6 fall=1
meas tran release_time trig v(int_reset) val=0.6 fall=1 targ v(cathodic_on) val=0.6 rise=1
meas tran cathodic_time trig v(cathodic_on) val=0.6 rise=1 targ v(cathodic_on) val=0.6 fall=1
meas tran gap_time trig v(cathodic_on) val=0.6 fall=1 targ v(anodic_set) val=0.6 rise=1
meas tran set_time trig v(anodic_set) val=0.6 rise=1 targ v(anodic_set) val=0.6 fall=1
meas tran end_delay trig v(latch_q) val=0.6 fall=1 targ v(int_reset) val=0.6 rise=last
meas tran done_time trig v(int_reset) val=0.6 rise=last targ v(busy) val=0.6 fall=1
meas tran bit4 find v(codeq4) at=50u
meas tran bit3 find v(codeq3) at=50u
meas tran bit2 find v(codeq2) at=50u
meas tran bit1 find v(codeq1) at=50u
meas tran bit0 find v(codeq0) at=50u
meas tran stop_max max v(anodic_stop) from=2u to=350u
meas tran fault_max max v(fault) from=2u to=350u
meas tran busy_end find v(busy) at=255u
meas tran beat_period trig v(heartbeat) val=0.6 rise=10 targ v(heartbeat) val=0.6 rise=11
let release_clocks = release_time / 1u
let load_us = load_time / 1u
let cathodic_us = cathodic_time / 1u
let gap_us = gap_time / 1u
let set_us = set_time / 1u
let end_delay_us = end_delay / 1u
let done_us = done_time / 1u
let beat_us = beat_period / 1u
echo "heartbeat_period_us = $&beat_us"
let code_word = 16 * (bit4 gt half) + 8 * (bit3 gt half) + 4 * (bit2 gt half) + 2 * (bit1 gt half) + (bit0 gt half)
echo "load_us = $&load_us"
echo "release_clocks = $&release_clocks"
echo "cathodic_us = $&cathodic_us"
echo "gap_us = $&gap_us"
echo "anodic_set_us = $&set_us"
echo "anodic_end_after_latch_us = $&end_delay_us"
echo "done_us = $&done_us"
echo "code_q = $&code_word"

* HOLD STAGE
meas tran mon_on_time trig v(mon_en) val=0.6 rise=1 targ v(insert_p) val=0.6 rise=1
meas tran insert_time trig v(insert_p) val=0.6 rise=1 targ v(insert_p) val=0.6 fall=1
meas tran recovery_time trig v(insert_p) val=0.6 fall=1 targ v(insert_p) val=0.6 rise=2
meas tran hold_time trig v(mon_en) val=0.6 rise=1 targ v(mon_en) val=0.6 fall=1
meas tran busy_hold_start trig v(mon_en) val=0.6 rise=1 targ v(busy) val=0.6 rise=2
meas tran third_pulse max v(insert_p) from=330u to=350u
meas tran hold_release min v(int_reset) from=262u to=350u
meas tran hold_sink max v(cathodic_on) from=262u to=350u
meas tran held_before find v(held) at=330u
meas tran held_end find v(held) at=345u
meas tran hold_bit1 find v(codeq1) at=300u
meas tran hold_bit0 find v(codeq0) at=300u
let mon_on_us = mon_on_time / 1u
let insert_us = insert_time / 1u
let recovery_us = recovery_time / 1u
let hold_us = hold_time / 1u
let busy_skew_us = busy_hold_start / 1u
echo "mon_en_to_first_pulse_us = $&mon_on_us"
echo "insert_p_us = $&insert_us"
echo "pulse_to_pulse_us = $&recovery_us"
echo "hold_us = $&hold_us"

* VERDICT
let ok = 1
if abs(load_us - 1) gt 0.01
  let ok = 0
end
if abs(release_clocks - 1) gt 0.01
  let ok = 0
end
if abs(cathodic_us - 100) gt 0.01
  let ok = 0
end
if abs(gap_us - 10) gt 0.01
  let ok = 0
end
if abs(set_us - 1) gt 0.01
  let ok = 0
end
if end_delay_us lt 1.9 or end_delay_us gt 3.1
  let ok = 0
end
if abs(done_us - 2) gt 0.01
  let ok = 0
end
if code_word ne 22
  let ok = 0
end
if stop_max lt 0 or stop_max gt half or fault_max lt 0 or fault_max gt half
  let ok = 0
end
if busy_end lt 0 or busy_end gt half
  let ok = 0
end
if abs(beat_us - 8) gt 0.01
  let ok = 0
end
if abs(mon_on_us - 14) gt 0.01 or abs(insert_us - 20) gt 0.01 or abs(recovery_us - 12) gt 0.01
  let ok = 0
end
if abs(hold_us - 78) gt 0.01 or abs(busy_skew_us) gt 0.01 or third_pulse gt half
  let ok = 0
end
if hold_release lt half or hold_sink gt half or held_before gt half or held_end lt half
  let ok = 0
end
if hold_bit1 lt half or hold_bit0 gt half
  let ok = 0
end
echo "input vector: clk rst_n por_n start code[4] code[3] code[2] code[1] code[0] latch_q clock_stopped insert_en above below"
echo "output vector: code_q[4] code_q[3] code_q[2] code_q[1] code_q[0] cathodic_on anodic_set anodic_stop int_reset busy fault heartbeat mon_en insert_p held"
if ok = 1
  echo "PASS sequencer_cosim full cycle (code 22 latched 1 us before the release, phases 1/100/10/1 us, DONE 2 us, ended on the latch, heartbeat 8 us) and HOLD alone (two source pulses of 20 us, 14 us after mon_en and 12 us apart, held high)"
  echo "1 passed, 0 failed"
else
  echo "FAIL sequencer_cosim full cycle or HOLD"
  echo "0 passed, 1 failed"
end
.endc
.end
