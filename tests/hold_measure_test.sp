hold figures on known waveforms, four source pulses from below the window
.include tests/cases/hold_source_pulses.inc
.include tests/cases/hold_fake_bench.inc
.control
let ok = 1
if abs(start_mv + 14) > 0.05
  let ok = 0
end
if abs(final_mv + 11.2) > 0.05
  let ok = 0
end
if pulses <> 4
  let ok = 0
end
if wrong <> 0
  let ok = 0
end
if held <> 1
  let ok = 0
end
if fault <> 0
  let ok = 0
end
if ok = 1
  echo "PASS hold figures, four source pulses"
else
  echo "FAIL hold figures, four source pulses"
end
.endc
.end
