mismatch comparator figures on a stand-in that never trips in the sweep, which must stop the run
.param window=0 vos=30m
.include tests/cases/mismatch_comparator_standin.inc
.include benches/mismatch_comparator_measure.inc
.end
