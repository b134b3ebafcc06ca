mismatch comparator figures on a stand-in with a +2 mV offset and a 40 ns delay
.param window=0 vos=2m
.include tests/cases/mismatch_comparator_standin.inc
.include benches/mismatch_comparator_measure.inc
.end
