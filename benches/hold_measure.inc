* HOLD FIGURES
* Node names follow stim_channel: anodic_on and en_n are the DAC enables, so
* their rising edges count the source and sink pulses of the hold stage.
.control
save v(vdd) v(vddd) v(ech) v(vret) v(busy) v(held) v(fault)
+ v(xdut.anodic_on) v(xdut.en_n)
tran 200n $&tstop_run
let half = 0.5*v(vdd)[length(v(vdd))-1]
let halfd = 0.5*v(vddd)[length(v(vddd))-1]
let vch = v(ech) - v(vret)

* START AND END OF THE STAGE
* BUSY falls when the stage ends; a stage still running at the end of the run
* leaves this measure undefined, which voids the run.
let t_begin = tstart_run
meas tran vch_start find vch at=$&t_begin
meas tran t_done when v(busy)=$&halfd fall=1 td=$&t_begin
let t_read = t_done + 2u
meas tran vch_end find vch at=$&t_read
meas tran held_end find v(held) at=$&t_read
meas tran fault_max max v(fault) from=0 to=$&t_read
let start_mv = 1e3*vch_start
let final_mv = 1e3*vch_end
let held = held_end gt halfd
let fault = fault_max gt halfd
echo "hold_start_mv = $&start_mv"
echo "hold_final_mv = $&final_mv"
echo "held = $&held"
echo "fault = $&fault"

* PULSES
* A pulse that moves C_H away from VREF is of the wrong polarity.
let source_on = v(xdut.anodic_on) gt half
let sink_on = v(xdut.en_n) gt half
let points = length(source_on)
let i = 1
let sources = 0
let sinks = 0
while i < points
  if source_on[i] > source_on[i-1]
    let sources = sources + 1
  end
  if sink_on[i] > sink_on[i-1]
    let sinks = sinks + 1
  end
  let i = i + 1
end
let pulses = sources + sinks
let wrong = sinks
if vch_start > 0
  let wrong = sources
end
echo "hold_pulses = $&pulses"
echo "hold_wrong_pulses = $&wrong"
.endc
