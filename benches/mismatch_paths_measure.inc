* PATH FIGURES
* Shared by the mismatch paths deck and its tests. VMSN and VMSP carry the tap
* currents, VMEN and VMEP the electrode currents, all positive while a path is on.
* Each code has an on window (enable to the end of the read) and an off window
* (2 us after the enable falls). The deck sets on_31, off_31, on_1 and off_1. Edge charges are what each current carries in
* its windows beyond its settled value.
.control
save v(tapn) v(mainn) v(tapp) v(mainp) v(sum) v(vref) i(vmsn) i(vmen) i(vmsp) i(vmep)
let t_end = off_1 + 2u
tran 0.2u $&t_end
let tap_n = i(vmsn)
let elec_n = i(vmen)
let tap_p = i(vmsp)
let elec_p = i(vmep)
let offset_n = v(tapn) - v(mainn)
let offset_p = v(tapp) - v(mainp)
let sum_error = v(sum) - v(vref)

let codes = vector(2)
let codes[0] = 31
let codes[1] = 1
let t_on = vector(2)
let t_on[0] = on_31
let t_on[1] = on_1
let t_off = vector(2)
let t_off[0] = off_31
let t_off[1] = off_1
let case = 0
while case < 2
  let code = codes[case]
  let on_at = t_on[case]
  let read_to = t_off[case]
  let read_from = read_to - 1u
  let early_from = read_to - 4u
  let early_to = read_to - 3u
  let off_to = read_to + 2u

  * SETTLED VALUES
  meas tran tap_n_ss avg tap_n from=$&read_from to=$&read_to
  meas tran elec_n_ss avg elec_n from=$&read_from to=$&read_to
  meas tran tap_p_ss avg tap_p from=$&read_from to=$&read_to
  meas tran elec_p_ss avg elec_p from=$&read_from to=$&read_to
  meas tran offset_n_ss avg offset_n from=$&read_from to=$&read_to
  meas tran offset_p_ss avg offset_p from=$&read_from to=$&read_to
  meas tran sum_error_ss avg sum_error from=$&read_from to=$&read_to

  * SETTLING CHECK
  * Shares must hold within 2e-4 at code 31 and 1e-3 at code 1 over the last 4 us,
  * offsets within 5 uV, and SUM within 15 mV of VREF. Code 1 only sets the anodic
  * width, where 1e-3 of the share is 0.1 us. A failed measure leaves an undefined
  * vector, which fails the check as well.
  meas tran tap_n_early avg tap_n from=$&early_from to=$&early_to
  meas tran elec_n_early avg elec_n from=$&early_from to=$&early_to
  meas tran tap_p_early avg tap_p from=$&early_from to=$&early_to
  meas tran elec_p_early avg elec_p from=$&early_from to=$&early_to
  meas tran offset_n_early avg offset_n from=$&early_from to=$&early_to
  meas tran offset_p_early avg offset_p from=$&early_from to=$&early_to
  let share_n = tap_n_ss/(tap_n_ss + elec_n_ss)
  let share_p = tap_p_ss/(tap_p_ss + elec_p_ss)
  let drift_n = abs(tap_n_early/(tap_n_early + elec_n_early)/share_n - 1)
  let drift_p = abs(tap_p_early/(tap_p_early + elec_p_early)/share_p - 1)
  let drift_offset = max(abs(offset_n_early - offset_n_ss), abs(offset_p_early - offset_p_ss))
  set settled = 0
  let drift_limit = 2e-4
  if code = 1
    let drift_limit = 1e-3
  end
  if max(drift_n, drift_p) < drift_limit
    if drift_offset < 5u
      if abs(sum_error_ss) < 15m
        set settled = 1
      end
    end
  end
  if $settled = 0
    echo "paths not settled at code $&code"
    quit 1
  end

  * EDGE CHARGES
  meas tran tap_n_on integ tap_n from=$&on_at to=$&read_to
  meas tran elec_n_on integ elec_n from=$&on_at to=$&read_to
  meas tran tap_p_on integ tap_p from=$&on_at to=$&read_to
  meas tran elec_p_on integ elec_p from=$&on_at to=$&read_to
  meas tran tap_n_off integ tap_n from=$&read_to to=$&off_to
  meas tran elec_n_off integ elec_n from=$&read_to to=$&off_to
  meas tran tap_p_off integ tap_p from=$&read_to to=$&off_to
  meas tran elec_p_off integ elec_p from=$&read_to to=$&off_to
  let width = read_to - on_at
  let edge_tap_n_on = tap_n_on - tap_n_ss*width
  let edge_elec_n_on = elec_n_on - elec_n_ss*width
  let edge_tap_p_on = tap_p_on - tap_p_ss*width
  let edge_elec_p_on = elec_p_on - elec_p_ss*width

  * FEEDBACK CAPACITANCE
  * Code 31 selects every unit of the integrator's array, code 1 only bit 0's.
  * The deck lists them in array_31 and array_1 (benches/array_units.py).
  let cap = 0
  if code = 31
    foreach unit $array_31
      let cap = cap + $unit
    end
  else
    foreach unit $array_1
      let cap = cap + $unit
    end
  end

  * FIGURES
  echo "cap_$&code = $&cap"
  echo "tap_n_$&code = $&tap_n_ss"
  echo "elec_n_$&code = $&elec_n_ss"
  echo "tap_p_$&code = $&tap_p_ss"
  echo "elec_p_$&code = $&elec_p_ss"
  echo "offset_n_$&code = $&offset_n_ss"
  echo "offset_p_$&code = $&offset_p_ss"
  echo "edge_tap_n_on_$&code = $&edge_tap_n_on"
  echo "edge_elec_n_on_$&code = $&edge_elec_n_on"
  echo "edge_tap_p_on_$&code = $&edge_tap_p_on"
  echo "edge_elec_p_on_$&code = $&edge_elec_p_on"
  echo "edge_tap_n_off_$&code = $&tap_n_off"
  echo "edge_elec_n_off_$&code = $&elec_n_off"
  echo "edge_tap_p_off_$&code = $&tap_p_off"
  echo "edge_elec_p_off_$&code = $&elec_p_off"
  let case = case + 1
end
.endc
