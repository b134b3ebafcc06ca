#!/usr/bin/env python3
import subprocess
import sys
import tempfile
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests/cases"
TRANSISTORS = CASES / "model_error_transistors.log"
MODEL = CASES / "model_error_model.log"


def run(transistors, model):
    result = subprocess.run(
        [sys.executable, str(ROOT / "benches/model_error.py"), str(transistors), str(model)],
        capture_output=True, text=True)
    figures = {}
    for line in result.stdout.splitlines():
        name, _, value = line.partition(" = ")
        figures[name] = float(value)
    return result.returncode, figures


def edited(source, old, new):
    folder = Path(tempfile.mkdtemp())
    path = folder / source.name
    path.write_text(source.read_text().replace(old, new))
    return path


# CASES
# Each gives the two logs and either the expected figures or None when the step must fail.
def known():
    return TRANSISTORS, MODEL, {"model_residual_nc": -0.008, "model_error_nc": 0.0035}


def swapped():
    return MODEL, TRANSISTORS, {"model_residual_nc": -0.0115, "model_error_nc": -0.0035}


def missing():
    return TRANSISTORS, edited(MODEL, "residual_nc = -0.008\n", ""), None


def repeated():
    return edited(TRANSISTORS, "anodic_us", "residual_nc"), MODEL, None


def garbled():
    return TRANSISTORS, edited(MODEL, "-0.008", "-0.0o8"), None


def not_finite():
    return edited(TRANSISTORS, "-0.0115", "nan"), MODEL, None


def no_file():
    return TRANSISTORS, CASES / "model_error_absent.log", None


def main():
    name = sys.argv[1]
    transistors, model, expected = globals()[name]()
    code, figures = run(transistors, model)
    if expected is None:
        ok = code != 0 and not figures
    else:
        ok = code == 0 and all(abs(figures.get(key, float("inf")) - value) < 1e-9
                               for key, value in expected.items())
    print(f"{'PASS' if ok else 'FAIL'} model error {name}: exit {code}, {figures}")
    return 0 if ok else 1


if __name__ == "__main__":
    sys.exit(main())
