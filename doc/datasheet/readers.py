import csv
import re
from pathlib import Path

CYCLE_COLUMNS = ("t_us", "i_elec_ua", "v_ch_mv", "v_int_mv")
TRAIN_COLUMNS = ("cycle", "offset_mv")
MODEL_CODE_LINE = re.compile(r"^code = (\d+) residual_nc = (\S+)$")
COMPLIANCE_TOLERANCE = 0.02


class InputError(Exception):
    pass


def number(text, where):
    try:
        value = float(text)
    except ValueError:
        raise InputError(f"{where}: not a number: {text!r}") from None
    if value != value or value in (float("inf"), float("-inf")):
        raise InputError(f"{where}: not a finite number: {text!r}")
    return value


# CSV TRACES
def read_columns(path, names):
    path = Path(path)
    if not path.is_file():
        raise InputError(f"{path}: no such file")
    with path.open(newline="") as handle:
        rows = list(csv.reader(handle))
    if not rows:
        raise InputError(f"{path}: empty")
    header = [name.strip() for name in rows[0]]
    missing = [name for name in names if name not in header]
    if missing:
        raise InputError(f"{path}: no column {', '.join(missing)}")
    index = {name: header.index(name) for name in names}
    columns = {name: [] for name in names}
    for line, row in enumerate(rows[1:], start=2):
        if not row:
            continue
        if len(row) != len(header):
            raise InputError(f"{path}:{line}: {len(row)} fields, header has {len(header)}")
        for name in names:
            columns[name].append(number(row[index[name]].strip(), f"{path}:{line}"))
    if len(columns[names[0]]) < 2:
        raise InputError(f"{path}: fewer than two rows")
    return columns


def increasing(values, path, name, strict):
    for before, after in zip(values, values[1:]):
        if after < before or (strict and after == before):
            raise InputError(f"{path}: {name} does not increase ({before} then {after})")


def read_cycle(path):
    columns = read_columns(path, CYCLE_COLUMNS)
    # An event-driven model can write two rows at one time, one on each side of a step.
    increasing(columns["t_us"], path, "t_us", strict=False)
    return columns


def read_train(path):
    columns = read_columns(path, TRAIN_COLUMNS)
    increasing(columns["cycle"], path, "cycle", strict=True)
    return columns


def read_hold(without, inserted):
    """Rest voltage after each cycle of one 5 Hz train without and one with insertion."""
    traces = {"without": read_train(without), "inserted": read_train(inserted)}
    if Path(without).resolve() == Path(inserted).resolve():
        raise InputError(f"{without}: given for both trains")
    return traces


# RUN LOGS
def read_figure(path, name):
    """Last value printed as 'name = number' in a run log."""
    path = Path(path)
    if not path.is_file():
        raise InputError(f"{path}: no such file")
    value = None
    for line in path.read_text(errors="replace").splitlines():
        left, sign, right = line.partition("=")
        if sign and left.strip() == name:
            value = number(right.strip(), f"{path}: {name}")
    if value is None:
        raise InputError(f"{path}: no figure {name}")
    return value


def read_transistor_residuals(logs):
    """Residual charge of each code from 'CODE=LOG' pairs."""
    residuals = {}
    for pair in logs:
        code, sign, log = pair.partition("=")
        if not sign or not code.isdigit() or not 1 <= int(code) <= 31:
            raise InputError(f"{pair}: expected CODE=LOG with a code of 1 to 31")
        if int(code) in residuals:
            raise InputError(f"code {code} given twice")
        residuals[int(code)] = read_figure(log, "residual_nc")
    if not residuals:
        raise InputError("no transistor run given")
    return residuals


def read_model_residuals(folder):
    """Residual charge of each code from the 'code = N residual_nc = X' lines under a folder."""
    folder = Path(folder)
    if not folder.is_dir():
        raise InputError(f"{folder}: no such folder")
    residuals = {}
    for path in sorted(p for p in folder.rglob("*") if p.is_file()):
        for line_number, line in enumerate(path.read_text(errors="replace").splitlines(), start=1):
            if not line.startswith("code ="):
                continue
            where = f"{path}:{line_number}"
            match = MODEL_CODE_LINE.match(line.strip())
            if not match:
                raise InputError(f"{where}: garbled line {line!r}")
            code = int(match.group(1))
            if not 1 <= code <= 31:
                raise InputError(f"{where}: code {code} outside 1 to 31")
            if code in residuals:
                raise InputError(f"{where}: code {code} given twice")
            residuals[code] = number(match.group(2), where)
    if not residuals:
        raise InputError(f"{folder}: no 'code = N residual_nc = X' line")
    return residuals


# COMPLIANCE SWEEP
def read_sweep(path):
    """Sink and source sweeps from the datasheet sweep's wrdata file, currents in A."""
    path = Path(path)
    if not path.is_file():
        raise InputError(f"{path}: no such file")
    sink_v, sink_i, source_v, source_i = [], [], [], []
    for line_number, line in enumerate(path.read_text().splitlines(), start=1):
        fields = line.split()
        if not fields:
            continue
        where = f"{path}:{line_number}"
        if len(fields) != 8:
            raise InputError(f"{where}: {len(fields)} columns, expected 8")
        values = [number(field, where) for field in fields]
        if len({values[0], values[2], values[4], values[6]}) != 1:
            raise InputError(f"{where}: the time columns disagree")
        sink_v.append(values[1])
        sink_i.append(values[3])
        source_v.append(values[5])
        source_i.append(values[7])
    if len(sink_v) < 2:
        raise InputError(f"{path}: fewer than two points")
    return {"sink_v": sink_v, "sink_i": sink_i, "source_v": source_v, "source_i": source_i}


def compliance_edge(voltages, currents, tolerance=COMPLIANCE_TOLERANCE):
    """Electrode voltage farthest along the sweep with the current still within tolerance of its first value."""
    reference = currents[0]
    if reference == 0:
        raise InputError("no current at the start of the sweep")
    edge = None
    for voltage, current in zip(voltages, currents):
        if abs(current / reference - 1) > tolerance:
            break
        edge = voltage
    if edge is None or edge == voltages[-1]:
        raise InputError("the sweep never leaves the tolerance band")
    return edge
