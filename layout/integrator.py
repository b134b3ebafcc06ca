import os

from drawing import Drawing, db, dbu

# CAPACITOR ARRAY (um)
UNIT = 40.77
PITCH_X = 50.0
PITCH_Y = 44.0
ARRAY_Y = 12.0
SLOT_PITCH = 1.3
TAB_Y = (1.2, 2.4)
BRIDGE = (18.4, 22.4)
# Code bit of every unit, top row first. D is a dummy with both plates on VSS.
# Each bit is point-symmetric about the centre unit, which is bit 0.
ARRAY = [
    "DDDDDDDDD",
    "DD44344DD",
    "D4423244D",
    "D3310133D",
    "D4423244D",
    "DD44344DD",
    "DDDDDDDDD",
]
CENTRE = (4, 3)
# Lines in the channel left of each column, nearest the column first. SUM comes
# down the centre channel in its farthest slot, so no tab crosses it.
LINE_ORDER = ["VSS", "BP0", "BP1", "BP2", "BP3", "BP4"]
SUM_SLOT = 4

# DEVICE ROWS (um)
TRACK_PITCH = 0.8
ROW_GAP = 2.0
DEVICE_GAP = 1.6
GROUP_GAP = 3.0
# Tracks from the PMOS row down to the NMOS row. The array's lines end in the
# upper part and the compensation capacitors' lines in the lower part, so no
# two Metal4 lines overlap.
TRACKS = ["VDD", "BP0", "BP1", "BP2", "BP3", "BP4", "VSS", "SUM", "VP", "TAIL", "D1", "N1",
          "NX", "RSTB", "B0B", "B1B", "B2B", "B3B", "B4B", "B0", "B1", "B2", "B3", "B4",
          "RST", "IB", "VREF", "OUT", "NZ", "NY"]
PORTS = ["VDD", "VSS", "VREF", "SUM", "OUT", "RST", "B0", "B1", "B2", "B3", "B4", "IB"]

# name, width, length, fingers, drain, gate, source
BIAS = [
    ("XMB", 6, 4, 3, "IB", "IB", "VSS"),
    ("XMT", 4, 4, 2, "TAIL", "IB", "VSS"),
    ("XMS", 19.6, 4, 10, "OUT", "IB", "VSS"),
]
LOADS = [
    ("XM3", 4, 2, 1, "D1", "D1", "VDD"),
    ("XM4", 4, 2, 1, "N1", "D1", "VDD"),
    ("XM6", 40, 2, 10, "OUT", "N1", "VDD"),
    ("XSC", 2, 0.4, 1, "NX", "RSTB", "N1"),
]
# The input pair is split in halves in the order A B B A between shorted dummies.
PAIR = [
    ("XDL", 5, 1, 1, "VSS", "VSS", "VSS"),
    ("XM1", 5, 1, 1, "D1", "SUM", "TAIL"),
    ("XM2", 5, 1, 1, "N1", "VP", "TAIL"),
    ("XM2", 5, 1, 1, "N1", "VP", "TAIL"),
    ("XM1", 5, 1, 1, "D1", "SUM", "TAIL"),
    ("XDR", 5, 1, 1, "VSS", "VSS", "VSS"),
    ("XIRN", 2, 0.45, 1, "RSTB", "RST", "VSS"),
    ("XSN", 20, 0.45, 4, "SUM", "RST", "OUT"),
]
RESET_P = [
    ("XIRP", 4, 0.4, 1, "RSTB", "RST", "VDD"),
    ("XSP", 40, 0.4, 10, "SUM", "RSTB", "OUT"),
]
# name, cell, width, length, first terminal, second terminal
RESISTORS = [
    ("XRV", "rppd", 1, 4, "VREF", "VP"),
    ("XRZ", "rhigh", 0.5, 8, "N1", "NZ"),
    ("XRZR", "rhigh", 0.5, 20, "NX", "NY"),
]
# name, side, top plate, bottom plate
COMPENSATION = [
    ("XCC", 45, "NZ", "OUT"),
    ("XCCR_0", 55, "NY", "OUT"),
    ("XCCR_1", 55, "NY", "OUT"),
    ("XCCR_2", 55, "NY", "OUT"),
    ("XCCR_3", 55, "NY", "OUT"),
]


def bit_switches(kind):
    """Inverter and both bottom-plate switches of every code bit, on one side."""
    devices = []
    width = 1 if kind == "n" else 2
    length = 0.45 if kind == "n" else 0.4
    rail = "VSS" if kind == "n" else "VDD"
    for bit in range(5):
        units = 2 ** bit
        on, off = (f"B{bit}", f"B{bit}B") if kind == "n" else (f"B{bit}B", f"B{bit}")
        devices += [
            (f"XI{bit}", width, length, 1, f"B{bit}B", f"B{bit}", rail),
            (f"XO{bit}", width * units, length, units, f"BP{bit}", on, "OUT"),
            (f"XR{bit}", width * units, length, units, f"BP{bit}", off, "VREF"),
        ]
    return devices


# Groups alternate between the PMOS row above the tracks and the NMOS row below
# them, and no two groups share x, so every drop on Metal2 is free to reach any track.
GROUPS = [("r", RESISTORS), ("n", BIAS), ("p", LOADS), ("n", PAIR), ("p", RESET_P),
          ("n", bit_switches("n")), ("p", bit_switches("p"))]


# ARRAY PLAN
def array_plan():
    """(column, row) -> bottom-plate net, with row 0 at the bottom."""
    plan = {}
    for index, text in enumerate(ARRAY):
        row = len(ARRAY) - 1 - index
        for column, mark in enumerate(text):
            plan[(column, row)] = "VSS" if mark == "D" else "BP" + mark
    return plan


def cap_origin(column, row):
    return column * PITCH_X, ARRAY_Y + row * PITCH_Y


def channel_slots(plan):
    """x of every line in the channel left of each column."""
    slots = {}
    columns = max(column for column, _ in plan) + 1
    for column in range(columns):
        nets = {net for (c, _), net in plan.items() if c == column}
        edge = column * PITCH_X - 1.6
        for slot, net in enumerate(n for n in LINE_ORDER if n in nets):
            slots[(column, net)] = edge - slot * SLOT_PITCH
    slots[(CENTRE[0], "SUM")] = CENTRE[0] * PITCH_X - 1.6 - SUM_SLOT * SLOT_PITCH
    return slots


# ARRAY
def draw_array(drawing, plan):
    """Places the units, their bottom-plate tabs and the SUM mesh, and returns the Metal4 lines."""
    unit = drawing.pcell("cmim", w=f"{UNIT}u", l=f"{UNIT}u")
    slots = channel_slots(plan)
    tops = {}
    for (column, row), net in plan.items():
        x, y = cap_origin(column, row)
        drawing.place(unit, x, y)
        line_x = slots[(column, net)]
        tab = y + (TAB_Y[0] + TAB_Y[1]) / 2
        drawing.box("metal5", line_x - 0.35, y + TAB_Y[0], x, y + TAB_Y[1])
        if net == "VSS":
            # a dummy's top plate comes down onto its own tab
            drawing.box("topmetal1", line_x - 0.82, tab - 0.82, x + 2.0, tab + 0.82)
            drawing.stack(line_x, tab, 3, 5)
        else:
            drawing.stack(line_x, tab, 3, 4, pair=True)
        key = (column, net)
        tops[key] = max(tops.get(key, tab), tab)

    # SUM MESH
    for (column, row), net in plan.items():
        if net == "VSS":
            continue
        x, y = cap_origin(column, row)
        if plan.get((column + 1, row), "VSS") != "VSS":
            drawing.box("topmetal1", x + UNIT - 0.77, y + BRIDGE[0], x + PITCH_X + 0.77, y + BRIDGE[1])
        if plan.get((column, row + 1), "VSS") != "VSS":
            drawing.box("topmetal1", x + BRIDGE[0], y + UNIT - 0.77, x + BRIDGE[1], y + PITCH_Y + 0.77)
    sum_x = slots[(CENTRE[0], "SUM")]
    sum_y = cap_origin(*CENTRE)[1] + sum(BRIDGE) / 2
    drawing.stack(sum_x, sum_y, 3, 5)
    tops[(CENTRE[0], "SUM")] = sum_y

    return [(net, slots[(column, net)], top) for (column, net), top in tops.items()]


# DEVICES
def draw_mos(drawing, kind, device, x, base, pins):
    name, width, length, fingers, drain, gate, source = device
    finger = width / fingers
    if kind == "p":
        y, side = base, "below"
    else:
        y, side = base - finger, "above"
    mos = drawing.mos(kind, width, length, x, y, ng=fingers, gate_side=side)
    for index, strip in enumerate(mos["strips"]):
        pins.append((drain if index % 2 else source, strip, y + finger / 2))
    drawing.box("metal1", x - 0.655, mos["gate_y"] - 0.15, mos["gate_x"][0], mos["gate_y"] + 0.15)
    pins.append((gate, x - 0.5, mos["gate_y"]))
    return x + fingers * (length + 0.38) + 0.3


def draw_resistor(drawing, resistor, x, base, pins):
    # Turned a quarter so the body lies along the row, with a contact at each end.
    name, cell_name, width, length, first, second = resistor
    cell = drawing.pcell(cell_name, w=f"{width:g}u", l=f"{length:g}u")
    origin_x = x + length + 0.61
    origin_y = base - width - 0.2
    drawing.top.insert(db.CellInstArray(cell.cell_index(),
                                        db.Trans(db.Trans.R90, dbu(origin_x), dbu(origin_y))))
    middle = origin_y + width / 2
    pins.append((first, origin_x + 0.28, middle))
    pins.append((second, origin_x - length - 0.28, middle))
    return origin_x + 0.61


def draw_rows(drawing, track_y, x):
    """Places every device group by group, and returns the pins, the groups and both row bases."""
    pmos_base = track_y[TRACKS[0]] + ROW_GAP
    nmos_base = track_y[TRACKS[-1]] - ROW_GAP
    pins = []
    groups = []
    for kind, devices in GROUPS:
        left = x
        x += DEVICE_GAP
        for device in devices:
            if kind == "r":
                x = draw_resistor(drawing, device, x, nmos_base, pins)
            else:
                x = draw_mos(drawing, kind, device, x, pmos_base if kind == "p" else nmos_base, pins)
            x += DEVICE_GAP
        groups.append((kind, devices, left, x))
        x += GROUP_GAP
    return pins, groups, pmos_base, nmos_base


# WELLS AND TIES
def draw_ties(drawing, groups, pmos_base, nmos_base, pins):
    """Oxide over each MOS group, an NWell and ntap over each PMOS group, and a
    ptap ring around all groups. Returns the ring's bottom edge."""
    tallest_p = max(d[1] / d[3] for kind, devices, _, _ in groups if kind == "p" for d in devices)
    tallest_n = max(d[1] / d[3] for kind, devices, _, _ in groups if kind == "n" for d in devices)
    ntap_y = pmos_base + tallest_p + 1.2
    bottom = nmos_base - tallest_n - 1.6 - 0.78
    top = ntap_y + 1.0 + 2.7
    for kind, devices, left, right in groups:
        if kind == "p":
            drawing.box("nwell", left - 0.5, pmos_base - 1.0, right + 0.5, ntap_y + 1.5)
            drawing.box("thickgateox", left + DEVICE_GAP - 0.62, pmos_base - 0.62,
                        right - DEVICE_GAP + 0.62, pmos_base + tallest_p + 0.62)
            drawing.tie("n", left, ntap_y, right, ntap_y + 1.0)
            pins.append(("VDD", left + 0.4, ntap_y + 0.5))
            continue
        if kind == "n":
            drawing.box("thickgateox", left + DEVICE_GAP - 0.27, nmos_base - tallest_n - 0.52,
                        right - DEVICE_GAP + 0.27, nmos_base + 0.52)
        pins.append(("VSS", left + 0.4, bottom + 0.39))
    drawing.ring("p", groups[0][2] - 1.0, bottom + 0.78, groups[-1][3] + 1.0, top)
    return bottom


# COMPENSATION CAPACITORS
def draw_compensation(drawing, x, top):
    """Places the Miller capacitors in a row below the ring, and returns their Metal4 lines."""
    lines = []
    for name, side, top_net, bottom_net in COMPENSATION:
        cell = drawing.pcell("cmim", w=f"{side}u", l=f"{side}u")
        y = top - 5.0 - side
        drawing.place(cell, x, y)
        # bottom plate tab
        drawing.box("metal5", x + 3.0, y + side, x + 5.0, y + side + 2.2)
        drawing.stack(x + 4.0, y + side + 1.6, 3, 4, pair=True)
        lines.append((bottom_net, x + 4.0, y + side + 1.6))
        # top plate tab onto a Metal5 pad of its own
        pad_x, pad_y = x + side / 2, y + side + 3.5
        drawing.box("topmetal1", pad_x - 0.82, y + side - 2.0, pad_x + 0.82, pad_y + 0.82)
        drawing.stack(pad_x, pad_y, 3, 5)
        lines.append((top_net, pad_x, pad_y))
        x += side + 1.2 + 3.0
    return lines


# TRACKS
def connect(drawing, track_y, pins, lines):
    """Drops on Metal2 from Metal1 pins and Metal4 lines, each to its net's track."""
    used = {}
    for net, x, y in pins:
        target = track_y[net]
        drawing.stack(x, y, 0, 1)
        drawing.box("metal2", x - 0.1, min(y, target) - 0.145, x + 0.1, max(y, target) + 0.145)
        drawing.stack(x, target, 1, 2)
        used.setdefault(net, []).append(x)
    spans = []
    for net, x, y in lines:
        target = track_y[net]
        drawing.box("metal4", x - 0.25, min(y, target) - 0.2, x + 0.25, max(y, target) + 0.4)
        drawing.stack(x, target, 2, 3)
        used.setdefault(net, []).append(x)
        spans.append((x, min(y, target), max(y, target), net))
    for index, (x, low, high, net) in enumerate(spans):
        for other_x, other_low, other_high, other in spans[index + 1:]:
            if abs(x - other_x) < 1.0 and low < other_high and other_low < high:
                raise SystemExit(f"Metal4 lines {net} and {other} meet at x {x:.2f}")
    for net, xs in used.items():
        y = track_y[net]
        drawing.box("metal3", min(xs) - 0.195, y - 0.195, max(xs) + 0.195, y + 0.195)
        if net in PORTS:
            drawing.label("metal3", net, min(xs) - 0.1, y)


def draw_integrator(path):
    drawing = Drawing("integrator")
    plan = array_plan()
    track_y = {net: -index * TRACK_PITCH for index, net in enumerate(TRACKS)}
    array_lines = draw_array(drawing, plan)
    pins, groups, pmos_base, nmos_base = draw_rows(drawing, track_y, -8.0)
    ring_bottom = draw_ties(drawing, groups, pmos_base, nmos_base, pins)
    compensation_lines = draw_compensation(drawing, 60.0, ring_bottom)
    connect(drawing, track_y, pins, array_lines + compensation_lines)
    drawing.write(path)


if __name__ == "__main__":
    os.makedirs("build/layout", exist_ok=True)
    draw_integrator("build/layout/integrator.gds")
