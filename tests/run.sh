#!/usr/bin/env bash
# Runs the project's own tests and ends with 'N passed, N failed'.
# A test named in tests/misses is a listed miss: it still runs and is
# reported, but does not fail the run.
set -u
cd "$(dirname "$0")/.."
mkdir -p build/tests
jobs=${TEST_JOBS:-6}

# TESTS
# name and command; each command prints a PASS or FAIL line and exits non-zero on failure
tests=(
  "sequencer_tb|vvp -n build/rtl/sequencer_tb.vvp"
  "sequencer_cosim|bash tests/ngspice.sh tests/sequencer_cosim.sp"
  "channel_measure|bash tests/ngspice.sh tests/channel_measure_test.sp"
  "channel_measure_order|bash tests/ngspice.sh tests/channel_measure_order.sp"
  "channel_measure_slow_trip|bash tests/ngspice.sh tests/channel_measure_slow_trip.sp"
  "channel_measure_late_trip|bash tests/ngspice.sh tests/channel_measure_late_trip.sp"
  "channel_measure_garbled|bash tests/ngspice.sh --expect-fail tests/channel_measure_garbled.sp"
  "trip_measure|bash tests/ngspice.sh tests/trip_measure_test.sp"
  "trip_measure_early|bash tests/ngspice.sh tests/trip_measure_early.sp"
  "trip_measure_garbled|bash tests/ngspice.sh --expect-fail tests/trip_measure_garbled.sp"
  "compliance_measure|bash tests/ngspice.sh tests/compliance_measure_test.sp"
  "compliance_measure_order|bash tests/ngspice.sh tests/compliance_measure_order.sp"
  "compliance_measure_garbled|bash tests/ngspice.sh --expect-fail tests/compliance_measure_garbled.sp"
  "split_measure|bash tests/ngspice.sh tests/split_measure_test.sp"
  "split_measure_sourcing|bash tests/ngspice.sh tests/split_measure_sourcing.sp"
  "split_measure_reversed|bash tests/ngspice.sh --expect-fail tests/split_measure_reversed.sp"
  "split_measure_short|bash tests/ngspice.sh --expect-fail tests/split_measure_short.sp"
  "stability_first_worst|bash tests/stability_measure.sh stability_first_worst tests/cases/stability_first_worst.inc 53.56 73.71"
  "stability_later_worst|bash tests/stability_measure.sh stability_later_worst tests/cases/stability_later_worst.inc 53.56 61.77"
  "stability_no_crossing|bash tests/stability_measure.sh --expect-fail stability_no_crossing tests/cases/stability_no_crossing.inc"
  "charge_balance_equal_shares|python3 tests/charge_balance_test.py equal_shares"
  "charge_balance_offset_swapped|python3 tests/charge_balance_test.py offset_swapped"
  "charge_balance_p_share_double|python3 tests/charge_balance_test.py p_share_double"
  "charge_balance_n_share_double|python3 tests/charge_balance_test.py n_share_double"
  "charge_balance_edge_cathodic|python3 tests/charge_balance_test.py edge_cathodic"
  "charge_balance_edge_anodic_tap|python3 tests/charge_balance_test.py edge_anodic_tap"
  "charge_balance_code1_timeout|python3 tests/charge_balance_test.py code1_timeout"
  "charge_balance_shares_and_offsets|python3 tests/charge_balance_test.py shares_and_offsets"
  "charge_balance_missing_input|python3 tests/charge_balance_test.py missing_input"
  "charge_balance_empty_value|python3 tests/charge_balance_test.py empty_value"
  "charge_balance_garbled_value|python3 tests/charge_balance_test.py garbled_value"
  "charge_balance_not_a_number|python3 tests/charge_balance_test.py not_a_number"
  "charge_balance_repeated_input|python3 tests/charge_balance_test.py repeated_input"
  "charge_balance_path_off|python3 tests/charge_balance_test.py path_off"
  "mismatch_paths_measure|bash tests/mismatch_measure.sh tests/mismatch_paths_measure_test.sp tests/cases/mismatch_paths_expected.txt"
  "mismatch_paths_measure_unsettled|bash tests/mismatch_measure.sh --expect-fail tests/mismatch_paths_measure_unsettled.sp"
  "mismatch_paths_measure_sum_off|bash tests/mismatch_measure.sh --expect-fail tests/mismatch_paths_measure_sum_off.sp"
  "mismatch_comparator_measure_plus|bash tests/mismatch_measure.sh tests/mismatch_comparator_measure_plus.sp tests/cases/mismatch_comparator_expected_plus.txt"
  "mismatch_comparator_measure_minus|bash tests/mismatch_measure.sh tests/mismatch_comparator_measure_minus.sp tests/cases/mismatch_comparator_expected_minus.txt"
  "mismatch_comparator_measure_never|bash tests/mismatch_measure.sh --expect-fail tests/mismatch_comparator_measure_never.sp"
  "mismatch_comparator_measure_falls_back|bash tests/mismatch_measure.sh --expect-fail tests/mismatch_comparator_measure_falls_back.sp"
  "datasheet_readers|python3 tests/datasheet_plots_test.py cycle_known cycle_missing_file cycle_missing_column cycle_garbled cycle_short_row cycle_time_backwards train_known train_repeated_cycle model_codes_known model_codes_garbled model_codes_repeated model_codes_none transistor_known transistor_missing_figure transistor_garbled_figure transistor_bad_code sweep_known sweep_short_line sweep_time_mismatch sweep_never_leaves"
  "powerup_vdd_first|bash tests/ngspice.sh tests/powerup_vdd_first.sp"
  "powerup_vddd_first|bash tests/ngspice.sh tests/powerup_vddd_first.sp"
  "code_1|bash tests/ngspice.sh tests/code_1.sp"
  "code_check_known|bash tests/ngspice.sh tests/code_check_known.sp"
  "code_check_balanced|bash tests/ngspice.sh tests/code_check_balanced.sp"
  "cap_array|bash tests/ngspice.sh tests/cap_array.sp"
  "clock_watchdog_tt|bash tests/ngspice.sh tests/clock_watchdog_tt.sp"
  "clock_watchdog_ss_cold|bash tests/ngspice.sh tests/clock_watchdog_ss_cold.sp"
  "clock_watchdog_ff_hot|bash tests/ngspice.sh tests/clock_watchdog_ff_hot.sp"
  "clock_stop_cathodic|bash tests/ngspice.sh tests/clock_stop_cathodic.sp"
)

run_one() {
  local name=${1%%|*} command=${1#*|}
  if bash -c "$command" > "build/tests/$name.log" 2>&1; then
    echo "PASS $name"
  else
    echo "FAIL $name (build/tests/$name.log)"
  fi
}

export -f run_one
printf '%s\n' "${tests[@]}" | xargs -P "$jobs" -I{} bash -c 'run_one "$@"' _ {} | sort -k2 > build/tests/results.txt
cat build/tests/results.txt

passed=$(grep -c '^PASS' build/tests/results.txt)
failed=$(grep -c '^FAIL' build/tests/results.txt)
unlisted=0
while read -r verdict name _; do
  [ "$verdict" = FAIL ] || continue
  if grep -qx "$name" tests/misses 2>/dev/null; then
    echo "listed miss: $name"
  else
    unlisted=$((unlisted + 1))
  fi
done < build/tests/results.txt
echo "$passed passed, $failed failed"
[ "$unlisted" -eq 0 ]
