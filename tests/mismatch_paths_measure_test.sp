mismatch path figures on known currents, offsets and capacitors
.param on_31=10u off_31=22u on_1=26u off_1=50u
.csparam on_31={on_31}
.csparam off_31={off_31}
.csparam on_1={on_1}
.csparam off_1={off_1}
.param drift=0 sum_shift=0
.include tests/cases/mismatch_paths_standin.inc
.include benches/mismatch_paths_measure.inc
.end
