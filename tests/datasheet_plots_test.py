#!/usr/bin/env python3
import atexit
import shutil
import subprocess
import sys
import tempfile
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests/cases"
sys.path.insert(0, str(ROOT / "doc/datasheet"))
from readers import (InputError, compliance_edge, read_cycle, read_hold,  # noqa: E402
                     read_model_residuals, read_sweep, read_train, read_transistor_residuals)

SCRATCH = Path(tempfile.mkdtemp(prefix="datasheet_test_"))
atexit.register(shutil.rmtree, SCRATCH, ignore_errors=True)


def variant(name, old, new):
    # a copy of a case file with one piece of text replaced
    source = CASES / name
    text = source.read_text()
    if old not in text:
        raise AssertionError(f"{old!r} not in {name}")
    copy = SCRATCH / name
    copy.write_text(text.replace(old, new, 1))
    return copy


def folder_variant(lines):
    folder = Path(tempfile.mkdtemp(dir=SCRATCH))
    (folder / "codes.log").write_text("\n".join(lines) + "\n")
    return folder


def close(value, expected, tolerance=1e-12):
    if abs(value - expected) > tolerance:
        raise AssertionError(f"{value} where {expected} was expected")


def fails(read, *args):
    try:
        read(*args)
    except InputError as error:
        print(f"refused as expected: {error}")
        return
    raise AssertionError(f"{read.__name__} accepted a bad input")


# CASES
def cycle_known():
    trace = read_cycle(CASES / "datasheet_cycle.csv")
    close(len(trace["t_us"]), 8)
    close(trace["i_elec_ua"][1], -93)
    close(trace["v_ch_mv"][4], -46.0)
    close(trace["v_int_mv"][2], 910)


def cycle_missing_file():
    fails(read_cycle, SCRATCH / "none.csv")


def cycle_missing_column():
    fails(read_cycle, variant("datasheet_cycle.csv", "v_int_mv", "v_out_mv"))


def cycle_garbled():
    fails(read_cycle, variant("datasheet_cycle.csv", "-46.5,910\n112", "-46.5,9.1.0\n112"))


def cycle_short_row():
    fails(read_cycle, variant("datasheet_cycle.csv", "113,93,-46.0,901", "113,93,-46.0"))


def cycle_time_backwards():
    fails(read_cycle, variant("datasheet_cycle.csv", "112,0", "101,0"))


def train_known():
    train = read_train(CASES / "datasheet_train.csv")
    close(train["cycle"][-1], 4)
    close(train["offset_mv"][1], 0.7)


def train_repeated_cycle():
    fails(read_train, variant("datasheet_train.csv", "3,0.9", "2,0.9"))


def hold_known():
    traces = read_hold(CASES / "model_hold_off.csv", CASES / "model_hold_on.csv")
    close(traces["without"]["cycle"][-1], 5)
    close(traces["without"]["offset_mv"][-1], -11.5)
    close(traces["inserted"]["cycle"][-1], 7)
    close(traces["inserted"]["offset_mv"][5], -12.1)


def hold_garbled():
    fails(read_hold, CASES / "model_hold_off.csv", variant("model_hold_on.csv", "6,-12.1", "6,-12.1.0"))


def hold_missing():
    fails(read_hold, CASES / "model_hold_off.csv", SCRATCH / "no_hold_on.csv")


def hold_same_trace():
    fails(read_hold, CASES / "model_hold_on.csv", CASES / "model_hold_on.csv")


def model_codes_known():
    residuals = read_model_residuals(CASES / "datasheet_model_codes")
    if sorted(residuals) != [1, 2, 4, 8, 16, 31]:
        raise AssertionError(f"codes {sorted(residuals)}")
    close(residuals[1], 0.0061)
    close(residuals[31], -0.0131)


def model_codes_garbled():
    fails(read_model_residuals, folder_variant(["code = 5 residual_nc = 0.01x"]))


def model_codes_repeated():
    fails(read_model_residuals, folder_variant(["code = 5 residual_nc = 0.01",
                                                "code = 5 residual_nc = 0.02"]))


def model_codes_none():
    fails(read_model_residuals, folder_variant(["residual_nc = 0.01"]))


def transistor_known():
    residuals = read_transistor_residuals([f"2={CASES / 'datasheet_code_run.log'}"])
    close(residuals[2], 0.00560942)


def transistor_missing_figure():
    log = variant("datasheet_code_run.log", "residual_nc = ", "residual = ")
    fails(read_transistor_residuals, [f"2={log}"])


def transistor_garbled_figure():
    log = variant("datasheet_code_run.log", "residual_nc = 0.00560942", "residual_nc = nan")
    fails(read_transistor_residuals, [f"2={log}"])


def transistor_bad_code():
    fails(read_transistor_residuals, [f"32={CASES / 'datasheet_code_run.log'}"])


def sweep_known():
    # The sink path leaves the 2 % band below 0.60 V and comes back into it at
    # 0.30 V, which must not count; the source path leaves it above 2.40 V.
    sweep = read_sweep(CASES / "datasheet_sweep.dat")
    close(sweep["sink_v"][0] + sweep["source_v"][0], 3.0)
    close(sweep["sink_i"][0], 90e-6, 1e-15)
    close(sweep["source_i"][0], 92e-6, 1e-15)
    close(compliance_edge(sweep["sink_v"], sweep["sink_i"]), 0.60)
    close(compliance_edge(sweep["source_v"], sweep["source_i"]), 2.40)


def sweep_short_line():
    fails(read_sweep, variant("datasheet_sweep.dat", "2.0e-05  9.20e-05\n", "\n"))


def sweep_time_mismatch():
    fails(read_sweep, variant("datasheet_sweep.dat", "5.0e-05  2.40  5.0e-05", "5.0e-05  2.40  5.1e-05"))


def sweep_never_leaves():
    sweep = read_sweep(CASES / "datasheet_sweep.dat")
    fails(compliance_edge, sweep["sink_v"][:4], sweep["sink_i"][:4])


# PLOTS
# These need matplotlib, so only `make datasheet-test` runs them.
def plots(*arguments):
    return subprocess.run([sys.executable, str(ROOT / "doc/datasheet/plots.py"), *arguments,
                           "--run", "test case"], capture_output=True, text=True)


def plots_draw():
    out = SCRATCH / "png"
    runs = [
        ["cycle", "--trace", str(CASES / "datasheet_cycle.csv"), "--out", str(out / "cycle.png")],
        ["offset", "--trace", str(CASES / "datasheet_train.csv"), "--out", str(out / "offset.png")],
        ["residual", "--model", str(CASES / "datasheet_model_codes"),
         "--schematic", f"2={CASES / 'datasheet_code_run.log'}",
         "--extracted", f"31={CASES / 'datasheet_code_run.log'}", "--out", str(out / "residual.png")],
        ["compliance", "--sweep", f"tt={CASES / 'datasheet_sweep.dat'}", "--out", str(out / "sweep.png")],
        ["hold", "--without", str(CASES / "model_hold_off.csv"), "--inserted", str(CASES / "model_hold_on.csv"),
         "--sample", "test sample", "--window-mv", "12", "--out", str(out / "hold.png")],
    ]
    for arguments in runs:
        result = plots(*arguments)
        png = Path(arguments[-1])
        if result.returncode != 0 or not png.is_file() or png.stat().st_size > 100_000:
            raise AssertionError(f"{arguments[0]}: exit {result.returncode}, {result.stderr}")
    result = plots("compliance", "--sweep", f"tt={CASES / 'datasheet_sweep.dat'}",
                   "--out", str(out / "sweep.png"))
    if "within 2 % from 0.600 V to 2.400 V" not in result.stdout:
        raise AssertionError(f"compliance printed {result.stdout!r}")


def plots_missing_input():
    result = plots("residual", "--model", str(SCRATCH / "none"),
                   "--schematic", f"2={CASES / 'datasheet_code_run.log'}",
                   "--extracted", f"31={CASES / 'datasheet_code_run.log'}",
                   "--out", str(SCRATCH / "none.png"))
    if result.returncode == 0 or (SCRATCH / "none.png").exists():
        raise AssertionError("residual plot made without the model's runs")


def plots_same_code_twice():
    log = f"2={CASES / 'datasheet_code_run.log'}"
    result = plots("residual", "--model", str(CASES / "datasheet_model_codes"),
                   "--schematic", log, "--extracted", log, "--out", str(SCRATCH / "twice.png"))
    if result.returncode == 0:
        raise AssertionError("one code accepted from two runs")


def main():
    names = sys.argv[1:]
    if not names:
        print("usage: datasheet_plots_test.py CASE...", file=sys.stderr)
        return 2
    failed = 0
    for name in names:
        case = globals().get(name)
        if not callable(case):
            print(f"FAIL {name}: no such case")
            failed += 1
            continue
        try:
            case()
        except (AssertionError, InputError) as error:
            print(f"FAIL {name}: {error}")
            failed += 1
        else:
            print(f"PASS {name}")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
