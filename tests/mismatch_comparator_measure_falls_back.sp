mismatch comparator figures on a stand-in whose output falls back within the sweep, which must stop the run
.param window=1 vos=2m
.include tests/cases/mismatch_comparator_standin.inc
.include benches/mismatch_comparator_measure.inc
.end
