* LAG FIGURES
* Shared by the lag deck and its tests. VMSN and VMSP carry the tap currents. Each window
* starts at lag_on_CODE with the integrator integrating the source tap alone, and lasts 4
* steps of lag_step_CODE.
.control
save v(sum) v(out) i(vmsn) i(vmsp)
let t_end = max(lag_on_1 + 4*lag_step_1, lag_on_31 + 4*lag_step_31) + 0.2u
tran 0.2u $&t_end
let record = v(out) - v(sum)
let tap_in = i(vmsp) - i(vmsn)

let codes = vector(2)
let codes[0] = 31
let codes[1] = 1
let t_lag = vector(2)
let t_lag[0] = lag_on_31
let t_lag[1] = lag_on_1
let lag_steps = vector(2)
let lag_steps[0] = lag_step_31
let lag_steps[1] = lag_step_1
let case = 0
while case < 2
  let code = codes[case]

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

  * SUM LAG
  * On a steady ramp the integrator's input lags, so part of the source tap's charge sits
  * on the unselected units and SUM's own capacitance rather than on the feedback
  * capacitance. That charge is read 2, 3 and 4 steps after the source turns on and
  * carried to its settled value by Aitken's rule, which is exact for one time constant.
  * Where the lag turns back between readings (a fast loop at ff, the small lag at code 31)
  * the last reading is taken, provided its step is under 2 fC (0.3 pC at the electrode).
  * A lag that settles by less than a factor of 0.8 a step stops the run, and so does a
  * record that moves by more than 0.2 fC of the feedback capacitance over the 0.5 us
  * before the tap starts.
  let lag_on = t_lag[case]
  let lag_step = lag_steps[case]
  let lag_before = lag_on - 0.5u
  let record_before = 1e3
  let record_start = 1e3
  meas tran record_before avg record from=$&lag_before to=$&lag_on
  meas tran record_start find record at=$&lag_on
  if record_before = 1e3
    echo "no record before the lag window at code $&code"
    quit 1
  end
  if record_start = 1e3
    echo "no record before the lag window at code $&code"
    quit 1
  end
  if abs(cap*(record_start - record_before)) > 1e-16
    echo "record not still before the lag window at code $&code"
    quit 1
  end
  let lag = vector(3)
  let step = 0
  while step < 3
    * A failed measure keeps its old value, so each starts from 1 C and 1 kV
    let lag_at = lag_on + (step + 2)*lag_step
    let lag_charge = 1
    let lag_record = 1e3
    meas tran lag_charge integ tap_in from=$&lag_on to=$&lag_at
    meas tran lag_record find record at=$&lag_at
    if lag_charge = 1
      echo "no lag reading at code $&code"
      quit 1
    end
    if lag_record = 1e3
      echo "no lag reading at code $&code"
      quit 1
    end
    let lag[step] = lag_charge + cap*(lag_record - record_before)
    let step = step + 1
  end
  let lag_first = lag[1] - lag[0]
  let lag_second = lag[2] - lag[1]
  let lag_settled = lag[2]
  if abs(lag_second) > 1e-17
    let lag_ratio = lag_second/lag_first
    if lag_ratio > 0.8
      echo "lag not settled at code $&code"
      quit 1
    end
    if lag_ratio > 0
      let lag_settled = lag[2] + lag_second*lag_ratio/(1 - lag_ratio)
    else
      if abs(lag_second) > 2e-15
        echo "lag not settled at code $&code"
        quit 1
      end
    end
  end

  * FIGURE
  echo "lag_$&code = $&lag_settled"
  let case = case + 1
end
.endc
