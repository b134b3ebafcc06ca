import sys

# UNITS BY CODE BIT
# The unit capacitors are the cap_cmim instances from SUM to BP0 to BP4 in the
# integrator's own body, in the schematic and in the extracted netlist alike.
# Nested subcircuits (the schematic's integrator_inverter) are skipped.
BITS = 5


def units(path):
    found = {bit: [] for bit in range(BITS)}
    stack = []
    seen = False
    with open(path) as netlist:
        for line in netlist:
            words = line.split()
            if not words or words[0].startswith("*"):
                continue
            keyword = words[0].lower()
            if keyword == ".subckt":
                stack.append(words[1].lower())
                seen = seen or stack == ["integrator"]
                continue
            if keyword == ".ends":
                if not stack:
                    raise SystemExit(f"{path}: .ends outside a subcircuit")
                stack.pop()
                continue
            if stack != ["integrator"] or not keyword.startswith("x"):
                continue
            if len(words) < 4 or words[3].lower() != "cap_cmim" or words[1].lower() != "sum":
                continue
            node = words[2].lower()
            if not (node.startswith("bp") and node[2:].isdigit() and int(node[2:]) < BITS):
                raise SystemExit(f"{path}: unit {words[0]} from SUM to {words[2]}, which is no code bit")
            found[int(node[2:])].append(keyword)
    if not seen:
        raise SystemExit(f"{path}: no integrator subcircuit")
    for bit, names in found.items():
        if len(names) != 2 ** bit:
            raise SystemExit(f"{path}: bit {bit} has {len(names)} units, not {2 ** bit}")
    return found


def probes(names):
    return " ".join(f"@c.xint.{name}.c1[capacitance]" for name in names)


if __name__ == "__main__":
    if len(sys.argv) != 2:
        raise SystemExit("usage: array_units.py NETLIST")
    found = units(sys.argv[1])
    every = [name for bit in range(BITS) for name in found[bit]]
    print("* ARRAY UNITS")
    print(f"* Written by benches/array_units.py from {sys.argv[1]}")
    print(".control")
    print(f"set array_1 = ( {probes(found[0])} )")
    print(f"set array_31 = ( {probes(every)} )")
    print(".endc")
