hold figures on known waveforms, a source pulse after sink pulses from above the window
.include tests/cases/hold_wrong_pulse.inc
.include tests/cases/hold_fake_bench.inc
.control
let ok = 1
if abs(start_mv - 15) > 0.05
  let ok = 0
end
if abs(final_mv - 13.6) > 0.05
  let ok = 0
end
if pulses <> 4
  let ok = 0
end
if wrong <> 1
  let ok = 0
end
if held <> 0
  let ok = 0
end
if ok = 1
  echo "PASS hold figures, one wrong pulse"
else
  echo "FAIL hold figures, one wrong pulse"
end
.endc
.end
