mismatch lag figures with a lag that settles by a factor of 0.9 a step, which must stop the run
.param lag_on_31=14u lag_step_31=1u lag_on_1=38u lag_step_1=4u
.csparam lag_on_31={lag_on_31}
.csparam lag_step_31={lag_step_31}
.csparam lag_on_1={lag_on_1}
.csparam lag_step_1={lag_step_1}
.param tau_1=38u glitch=0 drift=0
.include tests/cases/mismatch_lag_standin.inc
.include benches/mismatch_lag_measure.inc
.end
