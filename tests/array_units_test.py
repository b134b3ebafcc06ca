import os
import subprocess
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))


def listed(path):
    """array_1 and array_31 as array_units.py prints them for the netlist."""
    result = subprocess.run([sys.executable, os.path.join(ROOT, "benches", "array_units.py"), path],
                            capture_output=True, text=True)
    if result.returncode != 0:
        return None, result.stderr.strip()
    lists = {}
    for line in result.stdout.splitlines():
        if line.startswith("set array_"):
            name, value = line[4:].split(" = ")
            lists[name] = value.strip("( )").split()
    return lists, ""


def probe(name):
    return f"@c.xint.{name}.c1[capacitance]"


def check_schematic():
    lists, _ = listed(os.path.join(ROOT, "circuits", "integrator.spice"))
    every = ["xc0_0"] + [f"xc{bit}_{unit}" for bit in range(1, 5) for unit in range(2 ** bit)]
    return lists == {"array_1": [probe("xc0_0")], "array_31": [probe(name) for name in every]}


def check_extracted():
    lists, _ = listed(os.path.join(ROOT, "tests", "cases", "array_units_extracted.spice"))
    return (lists is not None and lists["array_1"] == [probe("x189")]
            and len(lists["array_31"]) == 31 and len(set(lists["array_31"])) == 31
            and probe("x1") not in lists["array_31"] and lists["array_31"][0] == probe("x189"))


def fails(case, words):
    lists, message = listed(os.path.join(ROOT, "tests", "cases", case))
    return lists is None and all(word in message for word in words)


CHECKS = {
    "schematic": check_schematic,
    "extracted": check_extracted,
    "wrong_bit": lambda: fails("array_units_wrong_bit.spice", ["bit 3 has 9 units"]),
    "no_bit": lambda: fails("array_units_no_bit.spice", ["no code bit"]),
    "no_integrator": lambda: fails("array_units_no_integrator.spice", ["no integrator subcircuit"]),
    "no_file": lambda: fails("array_units_missing.spice", ["No such file"]),
}

if __name__ == "__main__":
    status = 0
    for name in sys.argv[1:]:
        ok = CHECKS[name]()
        print(f"{'PASS' if ok else 'FAIL'} array_units {name}")
        status |= not ok
    sys.exit(status)
