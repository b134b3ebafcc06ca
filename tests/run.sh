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
  "reset_count|bash tests/reset_count_test.sh"
  "summary_two_failures|bash tests/summary_test.sh summary_two_failures.log failures 2"
  "summary_missing|bash tests/summary_test.sh --expect-fail summary_missing.log failures"
  "summary_garbled|bash tests/summary_test.sh --expect-fail summary_garbled.log failures"
  "summary_twice|bash tests/summary_test.sh --expect-fail summary_twice.log failures"
  "flow_setup_slow_hold_fast|bash tests/flow_reports_test.sh flow_setup_slow_hold_fast 698.3119 0.2839 0"
  "flow_setup_fast_hold_slow|bash tests/flow_reports_test.sh flow_setup_fast_hold_slow 698.3119 0.2839 0"
  "flow_violations|bash tests/flow_reports_test.sh flow_violations 412.5000 -0.0420 6"
  "flow_missing_corner|bash tests/flow_reports_test.sh --expect-fail flow_missing_corner"
  "flow_garbled_slack|bash tests/flow_reports_test.sh --expect-fail flow_garbled_slack"
  "flow_no_metrics|bash tests/flow_reports_test.sh --expect-fail flow_no_metrics"
  "flow_drc_disagrees|bash tests/flow_reports_test.sh --expect-fail flow_drc_disagrees"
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
  "loop_measure_full_worst|bash tests/ngspice.sh tests/loop_measure_full_worst.sp"
  "loop_measure_code1_worst|bash tests/ngspice.sh tests/loop_measure_code1_worst.sp"
  "loop_measure_no_crossing|bash tests/ngspice.sh --expect-fail tests/loop_measure_no_crossing.sp"
  "loop_measure_unsettled|bash tests/ngspice.sh --expect-fail tests/loop_measure_unsettled.sp"
  "loop_measure_stuck_code|bash tests/ngspice.sh --expect-fail tests/loop_measure_stuck_code.sp"
  "stability_no_crossing|bash tests/stability_measure.sh --expect-fail stability_no_crossing tests/cases/stability_no_crossing.inc"
  "model_error_known|python3 tests/model_error_test.py known"
  "model_error_swapped|python3 tests/model_error_test.py swapped"
  "model_error_missing|python3 tests/model_error_test.py missing"
  "model_error_repeated|python3 tests/model_error_test.py repeated"
  "model_error_garbled|python3 tests/model_error_test.py garbled"
  "model_error_not_finite|python3 tests/model_error_test.py not_finite"
  "model_error_no_file|python3 tests/model_error_test.py no_file"
  "array_units|python3 tests/array_units_test.py schematic extracted wrong_bit no_bit no_integrator no_file"
  "model_blocks|bash tests/model_blocks.sh"
  "mismatch_paths_measure|bash tests/mismatch_measure.sh tests/mismatch_paths_measure_test.sp tests/cases/mismatch_paths_expected.txt"
  "mismatch_paths_measure_unsettled|bash tests/mismatch_measure.sh --expect-fail tests/mismatch_paths_measure_unsettled.sp"
  "mismatch_paths_measure_sum_off|bash tests/mismatch_measure.sh --expect-fail tests/mismatch_paths_measure_sum_off.sp"
  "mismatch_comparator_measure_plus|bash tests/mismatch_measure.sh tests/mismatch_comparator_measure_plus.sp tests/cases/mismatch_comparator_expected_plus.txt"
  "mismatch_comparator_measure_minus|bash tests/mismatch_measure.sh tests/mismatch_comparator_measure_minus.sp tests/cases/mismatch_comparator_expected_minus.txt"
  "mismatch_comparator_measure_never|bash tests/mismatch_measure.sh --expect-fail tests/mismatch_comparator_measure_never.sp"
  "mismatch_comparator_measure_falls_back|bash tests/mismatch_measure.sh --expect-fail tests/mismatch_comparator_measure_falls_back.sp"
  "datasheet_readers|python3 tests/datasheet_plots_test.py cycle_known cycle_missing_file cycle_missing_column cycle_garbled cycle_short_row cycle_time_backwards train_known train_repeated_cycle model_codes_known model_codes_garbled model_codes_repeated model_codes_none transistor_known transistor_missing_figure transistor_garbled_figure transistor_bad_code sweep_known sweep_short_line sweep_time_mismatch sweep_never_leaves"
  "code_check_known|bash tests/ngspice.sh tests/code_check_known.sp"
  "code_check_balanced|bash tests/ngspice.sh tests/code_check_balanced.sp"
  "cap_array|bash tests/ngspice.sh tests/cap_array.sp"
  "clock_watchdog_tt|bash tests/ngspice.sh tests/clock_watchdog_tt.sp"
  "clock_watchdog_ss_cold|bash tests/ngspice.sh tests/clock_watchdog_ss_cold.sp"
  "clock_watchdog_ff_hot|bash tests/ngspice.sh tests/clock_watchdog_ff_hot.sp"
  "model_equal_shares|python3 tests/model_test.py equal_shares"
  "model_offset_swapped|python3 tests/model_test.py offset_swapped"
  "model_p_share_double|python3 tests/model_test.py p_share_double"
  "model_n_share_double|python3 tests/model_test.py n_share_double"
  "model_edge_cathodic|python3 tests/model_test.py edge_cathodic"
  "model_edge_anodic_turn_on|python3 tests/model_test.py edge_anodic_turn_on"
  "model_edge_anodic_tap|python3 tests/model_test.py edge_anodic_tap"
  "model_edge_anodic_off|python3 tests/model_test.py edge_anodic_off"
  "model_injection|python3 tests/model_test.py injection"
  "model_code16_fit|python3 tests/model_test.py code16_fit"
  "model_train_closed_form|python3 tests/model_test.py train_closed_form"
  "model_train_other_electrode|python3 tests/model_test.py train_other_electrode"
  "model_nominal_agrees|python3 tests/model_test.py nominal_agrees"
  "model_sample_agrees|python3 tests/model_test.py sample_agrees"
  "model_nominal_code1_agrees|python3 tests/model_test.py nominal_code1_agrees"
  "model_sample_code1_agrees|python3 tests/model_test.py sample_code1_agrees"
  "model_missing_figure|python3 tests/model_test.py missing_figure"
  "model_missing_injection_pair|python3 tests/model_test.py missing_injection_pair"
  "model_empty_value|python3 tests/model_test.py empty_value"
  "model_garbled_value|python3 tests/model_test.py garbled_value"
  "model_not_a_number|python3 tests/model_test.py not_a_number"
  "model_infinite_value|python3 tests/model_test.py infinite_value"
  "model_repeated_figure|python3 tests/model_test.py repeated_figure"
  "model_path_off|python3 tests/model_test.py path_off"
  "model_capacitance_negative|python3 tests/model_test.py capacitance_negative"
  "model_electrode_zero|python3 tests/model_test.py electrode_zero"
  "model_train_garbled|python3 tests/model_test.py train_garbled"
  "model_no_figure_file|python3 tests/model_test.py no_figure_file"
  "model_latch_never_set|python3 tests/model_test.py latch_never_set"
  "model_cycle_trace|python3 tests/model_test.py cycle_trace"
  "model_train_trace|python3 tests/model_test.py train_trace"
  "model_watchdog|iverilog -g2012 -o build/tests/model_watchdog.vvp tests/model_watchdog_tb.sv model/figures.sv model/stim_channel.sv rtl/sequencer.sv && vvp -n build/tests/model_watchdog.vvp +figures=tests/cases/model_equal_no_leak.txt"
  "model_hold_pulse_charge|python3 tests/model_test.py hold_pulse_charge"
  "model_hold_pulse_count|python3 tests/model_test.py hold_pulse_count"
  "model_hold_sink_pulses|python3 tests/model_test.py hold_sink_pulses"
  "model_hold_inside|python3 tests/model_test.py hold_inside"
  "model_hold_lower_edge|python3 tests/model_test.py hold_lower_edge"
  "model_hold_upper_edge|python3 tests/model_test.py hold_upper_edge"
  "model_hold_both_high|python3 tests/model_test.py hold_both_high"
  "model_hold_reversal|python3 tests/model_test.py hold_reversal"
  "model_hold_pulse_limit|python3 tests/model_test.py hold_pulse_limit"
  "model_train_hold_closed_form|python3 tests/model_test.py train_hold_closed_form"
  "model_train_hold_inside|python3 tests/model_test.py train_hold_inside"
  "model_hold_missing_monitor|python3 tests/model_test.py hold_missing_monitor"
  "model_train_hold_missing_monitor|python3 tests/model_test.py train_hold_missing_monitor"
  "model_partial_monitor|python3 tests/model_test.py partial_monitor"
  "model_garbled_monitor|python3 tests/model_test.py garbled_monitor"
  "model_lag_full_scale|python3 tests/model_test.py lag_full_scale"
  "model_lag_code1|python3 tests/model_test.py lag_code1"
  "model_missing_lag_pair|python3 tests/model_test.py missing_lag_pair"
  "model_garbled_lag|python3 tests/model_test.py garbled_lag"
  "datasheet_hold_readers|python3 tests/datasheet_plots_test.py hold_known hold_garbled hold_missing hold_same_trace"
  "hold_measure|bash tests/ngspice.sh tests/hold_measure_test.sp"
  "hold_measure_wrong|bash tests/ngspice.sh tests/hold_measure_wrong.sp"
  "hold_measure_never_done|bash tests/ngspice.sh --expect-fail tests/hold_measure_never_done.sp"
  "mismatch_lag_measure|bash tests/mismatch_measure.sh tests/mismatch_lag_measure_test.sp tests/cases/mismatch_lag_expected.txt"
  "mismatch_lag_measure_slow|bash tests/mismatch_measure.sh --expect-fail tests/mismatch_lag_measure_slow.sp"
  "mismatch_lag_measure_garbled|bash tests/mismatch_measure.sh --expect-fail tests/mismatch_lag_measure_garbled.sp"
  "mismatch_lag_measure_drift|bash tests/mismatch_measure.sh --expect-fail tests/mismatch_lag_measure_drift.sp"
  "monitor_measure|bash tests/ngspice.sh tests/monitor_measure_test.sp"
  "monitor_measure_order|bash tests/ngspice.sh tests/monitor_measure_order.sp"
  "monitor_measure_never|bash tests/ngspice.sh --expect-fail tests/monitor_measure_never.sp"
  "monitor_measure_stuck|bash tests/ngspice.sh --expect-fail tests/monitor_measure_stuck.sp"
  "monitor_mismatch_measure|bash tests/mismatch_measure.sh tests/monitor_mismatch_measure_test.sp tests/cases/monitor_mismatch_expected.txt"
  "monitor_mismatch_measure_twice|bash tests/mismatch_measure.sh --expect-fail tests/monitor_mismatch_measure_twice.sp"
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
