#!/usr/bin/env python3
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
BASE = ROOT / "tests/cases/charge_balance_equal.txt"
FULL_SCALE_A = 93e-6
CODE1_A = 3e-6


def base_lines():
    return BASE.read_text().splitlines()


def with_values(lines, **values):
    changed = []
    for line in lines:
        name = line.split("=")[0].strip()
        changed.append(f"{name} = {values[name]!r}" if name in values else line)
    return changed


def p_share(lines, code, ratio):
    # P tap share scaled by ratio at the same DAC current
    current = FULL_SCALE_A if code == 31 else CODE1_A
    tap = current * ratio / 132
    return with_values(lines, **{f"tap_p_{code}": tap, f"elec_p_{code}": current - tap})


def run(lines):
    result = subprocess.run(
        [sys.executable, str(ROOT / "benches/charge_balance.py")],
        input="\n".join(lines) + "\n", capture_output=True, text=True)
    figures = {}
    for line in result.stdout.splitlines():
        name, _, value = line.partition(" = ")
        figures[name] = float(value)
    return result.returncode, figures


# CASES
# Each gives its input and either the expected figures (value, tolerance) or None
# when the function must fail.
def equal_shares():
    # -131 x 77.5 pF x 3 mV + 92.30 uA x 40 ns
    return base_lines(), {"residual_nc": (-0.0267657, 1e-6),
                          "code1_anodic_us": (99.710, 1e-3)}


def offset_swapped():
    lines = with_values(base_lines(), comparator_offset=-3e-3)
    return lines, {"residual_nc": (0.0341493, 1e-6),
                   "code1_anodic_us": (100.370, 1e-3)}


def p_share_double():
    # the anodic phase ends after 50 us and returns about half the charge
    lines = with_values(p_share(base_lines(), 31, 2.0),
                        comparator_offset=0.0, comparator_delay=0.0)
    return lines, {"residual_nc": (-4.650000, 1e-5)}


def n_share_double():
    lines = with_values(base_lines(), comparator_offset=0.0, comparator_delay=0.0,
                        tap_n_31=2 * FULL_SCALE_A / 132,
                        elec_n_31=FULL_SCALE_A * 130 / 132)
    # 200 us of anodic current is cut at the 150 us timeout
    return lines, {"residual_nc": (4.685227, 1e-5)}


def edge_cathodic():
    # 20 pC less taken at the cathodic turn-on comes back as residual
    lines = with_values(base_lines(), comparator_offset=0.0, comparator_delay=0.0,
                        edge_elec_n_on_31=-20e-12)
    return lines, {"residual_nc": (0.020, 1e-6)}


def edge_anodic_tap():
    # 0.1 pC early in the P tap shortens the anodic phase by 0.142 us
    lines = with_values(base_lines(), comparator_offset=0.0, comparator_delay=0.0,
                        edge_tap_p_on_31=0.1e-12)
    return lines, {"residual_nc": (-0.0131, 1e-6)}


def code1_timeout():
    lines = with_values(p_share(base_lines(), 1, 0.6),
                        comparator_offset=0.0, comparator_delay=0.0)
    return lines, {"code1_anodic_us": (166.667, 1e-3),
                   "tap_share_p_code1": (0.6 / 132, 1e-7)}


def shares_and_offsets():
    lines = p_share(base_lines(), 31, 1.01)
    return lines, {"tap_share_n": (1 / 132, 1e-7), "tap_share_p": (1.01 / 132, 1e-7),
                   "booster_offset_n_mv": (0.2, 1e-9), "booster_offset_p_mv": (-0.1, 1e-9),
                   "comparator_offset_mv": (3.0, 1e-9), "comparator_delay_ns": (40.0, 1e-6)}


def missing_input():
    return [line for line in base_lines() if not line.startswith("comparator_delay")], None


def empty_value():
    return with_values(base_lines(), tap_p_31="")[:-1] + ["tap_p_31 = "], None


def garbled_value():
    lines = [line.replace("7.045454545e-07", "7.04545x5e-07") for line in base_lines()]
    return lines, None


def not_a_number():
    return with_values(base_lines(), comparator_offset=float("nan")), None


def repeated_input():
    return base_lines() + ["tap_n_1 = 2.3e-08"], None


def path_off():
    return with_values(base_lines(), tap_p_1=0.0), None


CASES = {case.__name__: case for case in (
    equal_shares, offset_swapped, p_share_double, n_share_double, edge_cathodic,
    edge_anodic_tap, code1_timeout, shares_and_offsets, missing_input, empty_value,
    garbled_value, not_a_number, repeated_input, path_off)}


def main(name):
    lines, expected = CASES[name]()
    status, figures = run(lines)
    if expected is None:
        if status != 0:
            print(f"PASS {name}: fails as it must")
            return 0
        print(f"FAIL {name}: gave figures {figures}")
        return 1
    if status != 0:
        print(f"FAIL {name}: exit status {status}")
        return 1
    wrong = [f"{key} = {figures.get(key)} (expected {value} +- {tolerance})"
             for key, (value, tolerance) in expected.items()
             if key not in figures or abs(figures[key] - value) > tolerance]
    if wrong:
        print(f"FAIL {name}: " + "; ".join(wrong))
        return 1
    print(f"PASS {name}: " + ", ".join(f"{key} = {figures[key]:.6g}" for key in expected))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1]))
