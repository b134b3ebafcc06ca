hold figures on a stage that never ends, which must void the run
.include tests/cases/hold_never_done.inc
.include tests/cases/hold_fake_bench.inc
.control
if held = 1
  echo "PASS hold figures read from a stage that never ended"
end
.endc
.end
