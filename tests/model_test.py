#!/usr/bin/env python3
import math
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CASES_DIR = ROOT / "tests/cases"
BASE = CASES_DIR / "model_equal.txt"
CYCLE = ROOT / "build/model/cycle_tb.vvp"
TRAIN = ROOT / "build/model/train_tb.vvp"
HOLD = ROOT / "build/model/hold_tb.vvp"
RUNS = ROOT / "build/tests/model"
FIGURE = re.compile(r"^([a-z][a-z0-9_]*) = (\S+)$")
CATHODIC_S = 100e-6
PERIOD_S = 0.2
NO_LEAK = ["rf = 1e30"]  # R_F taken out, so the cycle meets its closed form exactly
# A pulse of the equal-share case: 6 uA at code 2, 131/132 of it at the electrode for 20 us,
# 119.09 pC and 0.595 mV on 200 nF
PULSE_C = 6e-6 * 131 / 132 * 20e-6
STEP_MV = PULSE_C / 200e-9 * 1e3


def window(above_on=12, above_off=12, below_on=12, below_off=12):
    return [f"above_on_mv = {above_on}", f"above_off_mv = {above_off}",
            f"below_on_mv = {below_on}", f"below_off_mv = {below_off}"]


def base_lines():
    return BASE.read_text().splitlines()


def figures_of(lines):
    figures = {}
    for line in lines:
        match = FIGURE.match(line.strip())
        if match:
            figures[match.group(1)] = float(match.group(2))
    return figures


def with_values(lines, **values):
    changed = []
    for line in lines:
        name = line.split("=")[0].strip()
        value = values.get(name)
        text = value if isinstance(value, str) else repr(value)
        changed.append(f"{name} = {text}" if name in values else line)
    return changed


def no_comparator(lines):
    return with_values(lines, comparator_offset=0.0, comparator_delay=0.0)


def balance(figures, code=31):
    """Closed form of one cycle with equal shares and no edges: residual (C), anodic width (s)."""
    def at(name):
        return figures[f"{name}_{code}"]
    record = at("tap_n") * CATHODIC_S
    trip_s = (record - at("cap") * figures["comparator_offset"]) / at("tap_p")
    anodic_s = trip_s + figures["comparator_delay"]
    return at("elec_p") * anodic_s - at("elec_n") * CATHODIC_S, anodic_s


def run(bench, lines, *arguments):
    RUNS.mkdir(parents=True, exist_ok=True)
    path = RUNS / f"{CURRENT}.txt"
    path.write_text("\n".join(lines) + "\n")
    if not any(argument.startswith("+figures=") for argument in arguments):
        arguments = (f"+figures={path}", *arguments)
    result = subprocess.run(["vvp", "-n", str(bench), *arguments],
                            capture_output=True, text=True)
    figures = {}
    for line in result.stdout.splitlines():
        match = FIGURE.match(line.strip())
        if match:
            figures[match.group(1)] = float(match.group(2))
    return result.returncode, figures, result.stdout + result.stderr


# CASES
# Each gives its bench, input and plusargs, and the expected figures (value, tolerance), a
# check of the written trace, or, for a run that must stop, the text its message must contain.
def equal_shares():
    lines = base_lines() + NO_LEAK
    residual, anodic = balance(figures_of(lines))
    return CYCLE, lines, [], {"residual_nc": (residual * 1e9, 1e-6),
                              "anodic_us": (anodic * 1e6, 2e-4),
                              "cathodic_nc": (9.229545455e-05 * 100e-6 * 1e9, 1e-5),
                              "comparator_ended": (1, 0), "fault": (0, 0)}


def offset_swapped():
    # -3 mV moves the residual from -0.0268 nC to +0.0341 nC
    lines = with_values(base_lines(), comparator_offset=-3e-3) + NO_LEAK
    residual, anodic = balance(figures_of(lines))
    return CYCLE, lines, [], {"residual_nc": (residual * 1e9, 1e-6),
                              "anodic_us": (anodic * 1e6, 2e-4),
                              "comparator_offset_mv": (-3.0, 1e-9)}


def p_share_double():
    # the anodic phase ends after 50 us and returns about half the charge
    tap = 2 * 93e-6 / 132
    lines = no_comparator(with_values(base_lines(), tap_p_31=tap, elec_p_31=93e-6 - tap)) + NO_LEAK
    return CYCLE, lines, [], {"residual_nc": (-4.650000, 1e-5), "anodic_us": (50.0, 2e-4),
                              "tap_share_p": (2 / 132, 1e-7)}


def n_share_double():
    # 200 us of anodic current is cut by anodic_stop 150 us after anodic_set
    lines = no_comparator(with_values(base_lines(), tap_n_31=2 * 93e-6 / 132,
                                      elec_n_31=93e-6 * 130 / 132)) + NO_LEAK
    return CYCLE, lines, [], {"residual_nc": (4.685227, 1e-5), "anodic_us": (150.0, 2e-4),
                              "comparator_ended": (0, 0), "fault": (1, 0)}


def edge_cathodic():
    # 20 pC less taken at the cathodic turn-on comes back as residual
    lines = no_comparator(with_values(base_lines(), edge_elec_n_on_31=-20e-12)) + NO_LEAK
    return CYCLE, lines, [], {"residual_nc": (0.020, 1e-6), "cathodic_nc": (9.209545, 1e-5)}


def edge_anodic_turn_on():
    # 30 pC more at the anodic turn-on
    lines = no_comparator(with_values(base_lines(), edge_elec_p_on_31=30e-12)) + NO_LEAK
    return CYCLE, lines, [], {"residual_nc": (0.030, 1e-6)}


def edge_anodic_tap():
    # 0.1 pC early in the P tap shortens the anodic phase by 0.142 us
    lines = no_comparator(with_values(base_lines(), edge_tap_p_on_31=0.1e-12)) + NO_LEAK
    return CYCLE, lines, [], {"residual_nc": (-0.0131, 1e-6),
                              "anodic_us": (100 - 0.1e-12 / 7.045454545e-07 * 1e6, 2e-4)}


def edge_anodic_off():
    # the turn-off edge after the latch adds its own charge
    lines = no_comparator(with_values(base_lines(), edge_elec_p_off_31=-5e-12)) + NO_LEAK
    return CYCLE, lines, [], {"residual_nc": (-0.005, 1e-6)}


def injection():
    # 0.2 pC more on the record at the release lengthens the anodic phase by 131 x 0.2 pC
    lines = no_comparator(base_lines()) + NO_LEAK + ["injection_31 = 0.2e-12",
                                                      "injection_1 = 0"]
    return CYCLE, lines, [], {"residual_nc": (0.0262, 1e-6)}


def lag_full_scale():
    # 0.2 pC of the P tap held off the record at code 31 lengthens the anodic phase by
    # 0.2 pC / 0.7045 uA and returns 131 x 0.2 pC more; code 1 holds 0.1 pC
    lines = no_comparator(base_lines()) + NO_LEAK + ["lag_31 = 0.2e-12", "lag_1 = 0.1e-12"]
    return CYCLE, lines, [], {"residual_nc": (0.0262, 1e-6),
                              "anodic_us": (100 + 0.2e-12 / 7.045454545e-07 * 1e6, 2e-4)}


def lag_code1():
    lines = no_comparator(base_lines()) + NO_LEAK + ["lag_31 = 0.2e-12", "lag_1 = 0.1e-12"]
    return CYCLE, lines, ["+code=1"], {"residual_nc": (0.0131, 1e-6),
                                       "anodic_us": (100 + 0.1e-12 / 2.272727273e-08 * 1e6, 2e-4)}


def code16_fit():
    # half-way between codes 1 and 31: 48 uA, 40 pF, and a share of 1.5/132 for
    # P shares of 1/132 at code 1 and 2/132 at code 31
    tap = 2 * 93e-6 / 132
    lines = with_values(base_lines(), tap_p_31=tap, elec_p_31=93e-6 - tap) + NO_LEAK
    figures = figures_of(lines)
    tap_p = (figures["tap_p_1"] + figures["tap_p_31"]) / 2
    elec_p = (figures["elec_p_1"] + figures["elec_p_31"]) / 2
    elec_n = (figures["elec_n_1"] + figures["elec_n_31"]) / 2
    tap_n = 48e-6 / 132
    trip_s = (tap_n * CATHODIC_S - 40e-12 * 3e-3) / tap_p
    residual = elec_p * (trip_s + 40e-9) - elec_n * CATHODIC_S
    return CYCLE, lines, ["+code=16"], {
        "residual_nc": (residual * 1e9, 1e-6), "anodic_us": ((trip_s + 40e-9) * 1e6, 2e-4),
        "tap_share_n": (1 / 132, 1e-8), "tap_share_p": (tap_p / 48e-6, 1e-7),
        "booster_offset_n_mv": (0.2, 1e-9), "booster_offset_p_mv": (-0.1, 1e-9)}


def train_closed_form():
    # steady offset just after a cycle, q / C_H / (1 - exp(-T / (R_F C_H))), within 1 %
    lines = base_lines()
    residual, _ = balance(figures_of(lines))
    steady = residual / 200e-9 / (1 - math.exp(-PERIOD_S / (100e6 * 200e-9)))
    return TRAIN, lines, [], {"offset_5hz_mv": (steady * 1e3, abs(steady) * 1e3 * 0.01)}


def train_other_electrode():
    # C_H of 100 nF and R_F of 50 MOhm, so q / C_H doubles and R_F C_H is 5 s. The residual of
    # a single cycle, leakage included, gives q.
    lines = base_lines() + ["ch = 100e-9", "rf = 50e6"]
    status, figures, output = run(CYCLE, lines)
    if status != 0 or "residual_nc" not in figures:
        raise RuntimeError("cycle failed: " + output)
    steady = figures["residual_nc"] * 1e-9 / 100e-9 / (1 - math.exp(-PERIOD_S / (50e6 * 100e-9)))
    return TRAIN, lines, [], {"offset_5hz_mv": (steady * 1e3, abs(steady) * 1e3 * 0.002)}


def nominal_agrees(code=31):
    return agreement("model_nominal_tt.txt", code)


def sample_agrees(code=31):
    return agreement("model_mismatch_tt_2v9_sample1.txt", code)


def nominal_code1_agrees():
    return nominal_agrees(1)


def sample_code1_agrees():
    return sample_agrees(1)


# CLOSED-FORM FIGURES OF THE BLOCK-RUN FILES
# The charge balance of the mismatch command's earlier function on the same files, before
# the model took it over. The model adds the leakage of R_F during the cycle, under 0.1 pC.
BALANCE = {
    "model_nominal_tt.txt": {
        "residual_nc": -0.00797546, "code1_anodic_us": 99.0899,
        "tap_share_n": 0.00757569, "tap_share_p": 0.00757561,
        "tap_share_n_code1": 0.00757416, "tap_share_p_code1": 0.00757099},
    "model_mismatch_tt_2v9_sample1.txt": {
        "residual_nc": -0.044124, "code1_anodic_us": 94.7864,
        "tap_share_n": 0.0075369, "tap_share_p": 0.00756574,
        "tap_share_n_code1": 0.00708489, "tap_share_p_code1": 0.00737758},
}


def agreement(case, code):
    lines = (CASES_DIR / case).read_text().splitlines()
    balance_figures = BALANCE[case]
    if code == 31:
        return CYCLE, lines, [], {"residual_nc": (balance_figures["residual_nc"], 1e-3),
                                  "tap_share_n": (balance_figures["tap_share_n"], 1e-8),
                                  "tap_share_p": (balance_figures["tap_share_p"], 1e-8),
                                  "comparator_ended": (1, 0)}
    return CYCLE, lines, ["+code=1"], {"anodic_us": (balance_figures["code1_anodic_us"], 1e-3),
                                       "tap_share_n": (balance_figures["tap_share_n_code1"], 1e-8),
                                       "tap_share_p": (balance_figures["tap_share_p_code1"], 1e-8)}


def latch_never_set():
    # an offset above the whole record holds the reset-dominant latch clear at anodic_set
    return CYCLE, with_values(base_lines(), comparator_offset=5.0), [], "the cycle did not end"


def cycle_trace():
    # DAC_N sinks 92.30 uA first, which takes C_H to -46.15 mV, and 100 us of 0.7045 uA on
    # 77.5 pF raise OUT - SUM to 909.1 mV
    path = RUNS / "cycle_trace.csv"
    def check(figures):
        rows = path.read_text().splitlines()
        if rows[0] != "t_us,i_elec_ua,v_ch_mv,v_int_mv":
            return f"header {rows[0]!r}"
        values = [[float(field) for field in row.split(",")] for row in rows[1:]]
        steps = {round(b[0] - a[0], 6) for a, b in zip(values, values[1:])}
        first = next(row for row in values if row[1] != 0)
        checks = [(first[1], -92.29545455, 1e-4),
                  (max(row[1] for row in values), 92.29545455, 1e-4),
                  (min(row[2] for row in values), -46.1477, 0.05),
                  (max(row[3] for row in values), 909.0909, 0.5)]
        wrong = [f"{found} (expected {value} +- {tolerance})"
                 for found, value, tolerance in checks if abs(found - value) > tolerance]
        if steps != {0.2} or len(values) < 1000:
            wrong.append(f"{len(values)} rows at steps {sorted(steps)}")
        return "; ".join(wrong) or None
    return CYCLE, base_lines() + NO_LEAK, [f"+trace={path}"], check


def train_trace():
    path = RUNS / "train_trace.csv"
    def check(figures):
        rows = path.read_text().splitlines()
        last = rows[-1].split(",")
        if rows[0] != "cycle,offset_mv" or len(rows) - 1 != figures["cycles"] \
                or abs(float(last[1]) - figures["offset_5hz_mv"]) > 1e-4:
            return f"{len(rows) - 1} rows ending {rows[-1]!r}"
        return None
    return TRAIN, base_lines(), [f"+trace={path}"], check


def missing_figure():
    return CYCLE, [line for line in base_lines() if not line.startswith("comparator_delay")], \
        [], "missing comparator_delay"


def missing_injection_pair():
    return CYCLE, base_lines() + ["injection_31 = 1e-13"], [], "missing injection_1"


def missing_lag_pair():
    return CYCLE, base_lines() + ["lag_1 = 1e-13"], [], "missing lag_31"


def garbled_lag():
    return CYCLE, base_lines() + ["lag_31 = 1e-13x", "lag_1 = 0"], [], "lag_31 is not a number"


def empty_value():
    return CYCLE, with_values(base_lines(), tap_p_31=""), [], "missing tap_p_31"


def garbled_value():
    lines = [line.replace("7.045454545e-07", "7.04545x5e-07") for line in base_lines()]
    return CYCLE, lines, [], "is not a number"


def not_a_number():
    return CYCLE, with_values(base_lines(), comparator_offset=float("nan")), [], \
        "comparator_offset is not finite"


def infinite_value():
    return CYCLE, with_values(base_lines(), comparator_delay="1e999"), [], \
        "comparator_delay is not finite"


def repeated_figure():
    return CYCLE, base_lines() + ["tap_n_1 = 2.3e-08"], [], "tap_n_1 is given twice"


def path_off():
    return CYCLE, with_values(base_lines(), tap_p_1=0.0), [], "tap_p_1 is not positive"


def capacitance_negative():
    return CYCLE, with_values(base_lines(), cap_31=-77.5e-12), [], "cap_31 is not positive"


def electrode_zero():
    return CYCLE, base_lines() + ["ch = 0"], [], "ch is not positive"


def train_garbled():
    lines = [line.replace("2.5e-12", "2.5e-1.2") for line in base_lines()]
    return TRAIN, lines, [], "cap_1 is not a number"


def no_figure_file():
    return CYCLE, base_lines(), ["+figures=/nonexistent/figures.txt"], "cannot open"


# HOLD
# A HOLD stage alone from a start voltage. Pulses go on until the electrode is back inside
# the window, so n = ceil(distance to the edge / step).
def hold_stage(start_mv, sink, source, rest_mv, held=1, lines=None, step_mv=STEP_MV):
    lines = lines or base_lines() + NO_LEAK + window()
    pulses = sink + source
    expected = {"sink_pulses": (sink, 0), "source_pulses": (source, 0),
                "rest_mv": (rest_mv, 1e-4), "held": (held, 0), "fault": (0, 0)}
    if pulses:
        expected["charge_pc"] = ((source - sink) * PULSE_C * 1e12, 1e-3 * pulses)
    return HOLD, lines, [f"+start_mv={start_mv}"], expected


def hold_pulse_charge():
    return hold_stage(-12.5, 0, 1, -12.5 + STEP_MV)


def hold_pulse_count():
    # 8 mV below the edge takes 14 source pulses
    return hold_stage(-20, 0, 14, -20 + 14 * STEP_MV)


def hold_sink_pulses():
    # 3 mV above the edge takes 6 sink pulses
    return hold_stage(15, 6, 0, 15 - 6 * STEP_MV)


def hold_inside():
    return hold_stage(5, 0, 0, 5)


def hold_lower_edge():
    # edges 8 mV above and 16 mV below VREF: 4 mV below the lower edge takes 7 pulses
    return hold_stage(-20, 0, 7, -20 + 7 * STEP_MV,
                      lines=base_lines() + NO_LEAK + window(8, 8, 16, 16))


def hold_upper_edge():
    return hold_stage(10, 4, 0, 10 - 4 * STEP_MV,
                      lines=base_lines() + NO_LEAK + window(8, 8, 16, 16))


def hold_both_high():
    # edges that overlap by 5 mV on either side of VREF raise both outputs: no pulse, HELD low
    return hold_stage(0, 0, 0, 0, held=0, lines=base_lines() + NO_LEAK + window(-5, -5, -5, -5))


def hold_reversal():
    # on 4 nF one pulse is 29.8 mV and jumps the 24 mV window from 14 mV below VREF
    step = PULSE_C / 4e-9 * 1e3
    return hold_stage(-14, 0, 1, -14 + step, held=0,
                      lines=base_lines() + NO_LEAK + window() + ["ch = 4e-9"])


def hold_pulse_limit():
    # on 2 uF a pulse is 0.06 mV, so 18 mV needs 303 pulses and HOLD stops at 128
    step = PULSE_C / 2e-6 * 1e3
    return hold_stage(-30, 0, 128, -30 + 128 * step, held=0,
                      lines=base_lines() + NO_LEAK + window() + ["ch = 2e-6"])


def train_hold_closed_form():
    # Without insertion the equal-share case settles at -13.4 mV. With edges at 8 mV each
    # cycle moves the electrode by q / C_H plus the R_F discharge at about -7.7 mV, -0.057 mV
    # in all, so the farthest rest voltage lies within one such step inside the edge, and a
    # block of 100 cycles needs about 100 x 0.057 / 0.595 = 9.6 pulses.
    lines = base_lines() + window(8, 8, 8, 8)
    residual, _ = balance(figures_of(lines))
    decay = 1 - math.exp(-PERIOD_S / (100e6 * 200e-9))
    drift_mv = -residual / 200e-9 * 1e3 - 7.7 * decay
    pulses = 100 * drift_mv / STEP_MV
    return TRAIN, lines, ["+insert_en=1"], {
        "hold_5hz_mv": (-8 + drift_mv / 2, drift_mv / 2),
        "pulses": (pulses, 1.5), "held_low": (0, 0)}


def train_hold_inside():
    # a steady offset of -13.4 mV inside edges of 20 mV: no pulse, the figure without insertion
    lines = base_lines() + window(20, 20, 20, 20)
    residual, _ = balance(figures_of(lines))
    steady = residual / 200e-9 / (1 - math.exp(-PERIOD_S / (100e6 * 200e-9)))
    return TRAIN, lines, ["+insert_en=1"], {"hold_5hz_mv": (steady * 1e3, abs(steady) * 1e3 * 0.01),
                                            "pulses": (0, 0)}


def hold_missing_monitor():
    return HOLD, base_lines(), ["+start_mv=-20"], "missing above_on_mv"


def train_hold_missing_monitor():
    return TRAIN, base_lines(), ["+insert_en=1"], "missing above_on_mv"


def partial_monitor():
    # three of the four edges stop even a cycle without HOLD
    return CYCLE, base_lines() + window()[:3], [], "missing below_off_mv"


def garbled_monitor():
    return HOLD, base_lines() + window(above_on="1.2.e1"), ["+start_mv=-20"], \
        "above_on_mv is not a number"


CASES = {case.__name__: case for case in (
    equal_shares, offset_swapped, p_share_double, n_share_double, edge_cathodic,
    edge_anodic_turn_on, edge_anodic_tap, edge_anodic_off, injection, code16_fit,
    train_closed_form, train_other_electrode, nominal_agrees, sample_agrees,
    nominal_code1_agrees, sample_code1_agrees, missing_figure, missing_injection_pair,
    empty_value, garbled_value, not_a_number, infinite_value, repeated_figure, path_off,
    capacitance_negative, electrode_zero, train_garbled, no_figure_file, latch_never_set,
    cycle_trace, train_trace, hold_pulse_charge, hold_pulse_count, hold_sink_pulses,
    hold_inside, hold_lower_edge, hold_upper_edge, hold_both_high, hold_reversal,
    hold_pulse_limit, train_hold_closed_form, train_hold_inside, hold_missing_monitor,
    train_hold_missing_monitor, partial_monitor, garbled_monitor, lag_full_scale, lag_code1,
    missing_lag_pair, garbled_lag)}
CURRENT = ""


def main(name):
    global CURRENT
    CURRENT = name
    for bench in (CYCLE, TRAIN, HOLD):
        if not bench.exists():
            print(f"FAIL {name}: {bench.relative_to(ROOT)} is not built (make model)")
            return 1
    bench, lines, arguments, expected = CASES[name]()
    status, figures, output = run(bench, lines, *arguments)
    if isinstance(expected, str):
        if status != 0 and expected in output and "residual_nc" not in figures \
                and "offset_5hz_mv" not in figures and "hold_5hz_mv" not in figures \
                and "rest_mv" not in figures:
            print(f"PASS {name}: stops with '{expected}'")
            return 0
        print(f"FAIL {name}: status {status}, output {output.strip()!r}")
        return 1
    if status != 0:
        print(f"FAIL {name}: exit status {status}: {output.strip()}")
        return 1
    if callable(expected):
        wrong = expected(figures)
        if wrong:
            print(f"FAIL {name}: {wrong}")
            return 1
        print(f"PASS {name}")
        return 0
    wrong = [f"{key} = {figures.get(key)} (expected {value:.9g} +- {tolerance})"
             for key, (value, tolerance) in expected.items()
             if key not in figures or abs(figures[key] - value) > tolerance]
    if wrong:
        print(f"FAIL {name}: " + "; ".join(wrong))
        return 1
    print(f"PASS {name}: " + ", ".join(f"{key} = {figures[key]:.6g}" for key in expected))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1]))
