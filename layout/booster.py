import os
import sys

from drawing import Drawing

# FLOORPLAN (um)
DEVICE_GAP = 2.0
GROUP_GAP = 3.0
RING_MARGIN = 0.9  # row outline to ring
TRACK_PITCH = 0.8
CHANNEL_MARGIN = 1.2
SEGMENT = 48.0  # longest resistor piece
SEGMENT_PITCH = 2.0
NARROW_PITCH = 1.5

# Devices are (name, w, l, ng, drain, gate, source). The input row holds the
# pair and its bias, the load row the mirror load and second stage, and the
# passive row the resistors and the Miller capacitor.
POLARITY = {
    "n": {
        "input": "p", "load": "n", "input_rail": "VDD", "load_rail": "VSS",
        "input_devices": [
            ("XEIP", 2, 0.45, 1, "ENB", "EN", "VDD"),
            ("XBD", 6, 4, 1, "IB", "IB", "VDD"),
            ("XBT", 4, 4, 1, "T", "IB", "VDD"),
            ("XBL", 10, 4, 1, "OUT", "IB", "VDD"),
        ],
        "pair": (100, 10),
        "load_small": [
            ("XEIN", 1, 0.45, 1, "ENB", "EN", "VSS"),
            ("XOFF", 2, 0.45, 1, "OUT", "ENB", "VSS"),
            ("XPARK", 1, 0.45, 1, "X", "ENB", "VSS"),
        ],
        "mirror": (40, 10),
        "load_large": [
            ("XMC", 100, 1, 10, "ELEC", "OUT", "MAIN"),
            ("XS2", 60, 3, 6, "OUT", "X", "S2"),
        ],
        "degeneration": (1152, ("SA", "VSS"), ("SB", "VSS")),
        "second_resistor": (115, ("S2", "VSS")),
        "zero_resistor": (50, ("OUT", "CZ")),
        "miller": (40.8, "CZ", "X"),  # top plate first
    },
    "p": {
        "input": "n", "load": "p", "input_rail": "VSS", "load_rail": "VDD",
        "input_devices": [
            ("XEIN", 1, 0.45, 1, "ENB", "EN", "VSS"),
            ("XBD", 3, 4, 1, "IB", "IB", "VSS"),
            ("XBT", 2, 4, 1, "T", "IB", "VSS"),
            ("XBL", 5, 4, 1, "OUT", "IB", "VSS"),
        ],
        "pair": (140, 10),
        "load_small": [
            ("XEIP", 2, 0.45, 1, "ENB", "EN", "VDD"),
            ("XOFF", 4, 0.4, 1, "OUT", "EN", "VDD"),
            ("XPARK", 2, 0.4, 1, "X", "EN", "VDD"),
        ],
        "mirror": (40, 10),
        "load_large": [
            ("XMC", 200, 1, 20, "ELEC", "OUT", "MAIN"),
            ("XS2", 50, 2.5, 5, "OUT", "X", "S2"),
        ],
        "degeneration": (960, ("VDD", "SA"), ("VDD", "SB")),
        "second_resistor": (96, ("VDD", "S2")),
        "zero_resistor": (50, ("OUT", "CZ")),
        "miller": (40.8, "X", "CZ"),
    },
}

# Load row nets that drop towards the resistors. Every other load row terminal
# rises to the channel above.
DOWNWARD = {"SA", "SB", "S2", "ELEC", "VDD", "VSS"}

# Track order inside a channel, top to bottom. TAP and MAIN are kept apart.
TRACKS = ["VDD", "IB", "EN", "TAP", "T", "ENB", "X", "D", "OUT", "MAIN",
          "VSS", "SA", "SB", "S2", "CZ", "ELEC"]
PORTS = ["VDD", "VSS", "TAP", "MAIN", "ELEC", "EN", "IB"]


class Row:
    """One row of devices in its own cell, with the terminals it leaves."""

    def __init__(self, drawing, name):
        self.drawing = drawing
        self.cell = drawing.layout.create_cell(name)
        self.terminals = []  # (net, x, y, side, level)
        self.left = 0.0
        self.right = 0.0
        self.bottom = 0.0
        self.top = 0.0

    def grow(self, x1, y1, x2, y2):
        self.left, self.right = min(self.left, x1), max(self.right, x2)
        self.bottom, self.top = min(self.bottom, y1), max(self.top, y2)

    def leave(self, net, x, y, side, level=0):
        self.terminals.append((net, x, y, side, level))


# DEVICES
def device(row, kind, entry, x, gate_side, side_of):
    """One transistor with its gate dropped left of it. Returns its right edge."""
    _, w, l, ng, drain, gate, source = entry
    drawing = row.drawing
    info = drawing.mos(kind, w, l, x, 0, ng=ng, gate_side=gate_side, into=row.cell)
    finger = w / ng
    gate_y = info["gate_y"]
    drawing.box("metal1", x - 0.655, gate_y - 0.15, info["gate_x"][0], gate_y + 0.15, row.cell)
    row.leave(gate, x - 0.5, gate_y, side_of(gate, True))
    for k, strip in enumerate(info["strips"]):
        net = source if k % 2 == 0 else drain
        side = side_of(net, False)
        row.leave(net, strip, 0.3 if side == "below" else finger - 0.3, side)
    right = x + ng * l + (ng - 1) * 0.38 + 0.68
    reach = 0.6  # gate contact beyond the diffusion
    row.grow(x - 0.7, -reach, right, finger + reach if gate_side == "above" else finger)
    return right


def dummy(row, kind, finger, l, x):
    """A single finger with gate, source and drain tied to the ring below."""
    drawing = row.drawing
    info = drawing.mos(kind, finger, l, x, 0, ng=1, gate_side="below", into=row.cell)
    ring = -0.6 - RING_MARGIN - 0.4  # 0.4 um into the ring below
    for strip in info["strips"]:
        drawing.box("metal1", strip - 0.08, ring, strip + 0.08, 0.5, row.cell)
    centre = info["gate_x"][0]
    drawing.box("metal1", centre - 0.15, ring, centre + 0.15, info["gate_y"], row.cell)
    right = x + l + 0.68
    row.grow(x, -0.6, right, finger)
    return right


# INPUT ROW
def input_row(drawing, spec):
    """Enable inverter half and bias mirror, then the pair in ABBA with dummies."""
    row = Row(drawing, "input_row")
    kind = spec["input"]

    def side_of(net, is_gate):
        return "below"

    x = 0.0
    for entry in spec["input_devices"]:
        x = device(row, kind, entry, x, "below", side_of) + DEVICE_GAP
    x += GROUP_GAP - DEVICE_GAP

    width, length = spec["pair"]
    unit = width / 2
    finger = unit / 2
    x = dummy(row, kind, finger, length, x) + DEVICE_GAP
    halves = {"A": ("XPA", "X", "TAP"), "B": ("XPB", "D", "MAIN")}
    for letter in "ABBA":
        name, drain, gate = halves[letter]
        x = device(row, kind, (name, unit, length, 2, drain, gate, "T"), x, "below", side_of) + DEVICE_GAP
    dummy(row, kind, finger, length, x)
    return row


# LOAD ROW
def load_row(drawing, spec):
    """Clamps and enable half, the mirror load in ABBA, the cascode and the second stage."""
    row = Row(drawing, "load_row")
    kind = spec["load"]

    def side_of(net, is_gate):
        return "above" if is_gate or net not in DOWNWARD else "below"

    x = 0.0
    for entry in spec["load_small"]:
        x = device(row, kind, entry, x, "above", side_of) + DEVICE_GAP
    x += GROUP_GAP - DEVICE_GAP

    width, length = spec["mirror"]
    unit = width / 2
    halves = {"A": ("XLA", "X", "SA"), "B": ("XLB", "D", "SB")}
    for letter in "ABBA":
        name, drain, source = halves[letter]
        x = device(row, kind, (name, unit, length, 2, drain, "D", source), x, "above", side_of) + DEVICE_GAP
    x += GROUP_GAP - DEVICE_GAP

    # The second stage sits at the right end, over the Miller capacitor.
    for entry in spec["load_large"]:
        x = device(row, kind, entry, x, "above", side_of) + GROUP_GAP
    return row


# PASSIVE ROW
def resistor_piece(row, model, w, l, x, top):
    cell = row.drawing.pcell(model, w=f"{w:g}u", l=f"{l:g}u", b="0")
    row.drawing.place(cell, x, top - l, into=row.cell)
    row.grow(x - 0.2, top - l - 0.61, x + w + 0.2, top + 0.61)
    return {"top": (x + w / 2, top + 0.215), "bottom": (x + w / 2, top - l - 0.215),
            "x1": x + 0.02, "x2": x + w - 0.02}


def join(row, first, second, end):
    """Metal1 between the pads of two neighbouring pieces."""
    y = first[end][1]
    row.drawing.box("metal1", first["x1"], y - 0.215, second["x2"], y + 0.215, row.cell)


def hop(row, first, second, end):
    """Metal2 over the pieces between two pieces of one resistor."""
    (x1, y), (x2, _) = first[end], second[end]
    for x in (x1, x2):
        row.drawing.stack(x, y, 0, 1, into=row.cell)
    row.drawing.box("metal2", x1, y - 0.15, x2, y + 0.15, row.cell)


def degeneration(row, spec, x, top):
    """Both degeneration resistors as pieces in ABBA groups, every end at the top.

    A runs through pieces 0, 3, 4, 7, 8 and on, B through 1, 2, 5, 6 and on.
    Neighbouring pieces of one resistor join on Metal1, and the jumps over the
    other resistor run on Metal2, A's at the bottom and B's at the top."""
    length, ends_a, ends_b = spec["degeneration"]
    count = int(round(length / SEGMENT))
    pieces = [resistor_piece(row, "rppd", 1, SEGMENT, x + k * SEGMENT_PITCH, top)
              for k in range(2 * count)]
    a = [k for k in range(2 * count) if k % 4 in (0, 3)]
    b = [k for k in range(2 * count) if k % 4 in (1, 2)]
    for chain, adjacent_end, hop_end in ((a, "top", "bottom"), (b, "bottom", "top")):
        for first, second in zip(chain, chain[1:]):
            if second == first + 1:
                join(row, pieces[first], pieces[second], adjacent_end)
            else:
                hop(row, pieces[first], pieces[second], hop_end)
    for chain, ends in ((a, ends_a), (b, ends_b)):
        for k, net in zip((chain[0], chain[-1]), ends):
            row.leave(net, *pieces[k]["top"], "above")
    return x + 2 * count * SEGMENT_PITCH


def folded(row, model, length, ends, x, top):
    """One resistor as an even number of pieces in a meander, both ends at the top."""
    count = 2
    while length / count > SEGMENT:
        count += 2
    pieces = [resistor_piece(row, model, 0.5, length / count, x + k * NARROW_PITCH, top)
              for k in range(count)]
    for k in range(count - 1):
        join(row, pieces[k], pieces[k + 1], "bottom" if k % 2 == 0 else "top")
    for piece, net in zip((pieces[0], pieces[-1]), ends):
        row.leave(net, *piece["top"], "above")
    return x + count * NARROW_PITCH


def miller(row, spec, x, top):
    """The cmim with a tab on each plate, stepped down to Metal4."""
    size, top_net, bottom_net = spec["miller"]
    drawing = row.drawing
    cell = drawing.pcell("cmim", w=f"{size:g}u", l=f"{size:g}u")
    y = top - size - 4.0
    drawing.place(cell, x, y, into=row.cell)
    riser = y + size + 3.0
    plate_x = x + 0.25 * size
    drawing.box("topmetal1", plate_x - 1.0, y + size - 6.0, plate_x + 1.0, y + size + 4.0, row.cell)
    drawing.stack(plate_x, riser, 4, 5, into=row.cell)
    drawing.stack(plate_x, riser, 3, 4, into=row.cell)
    row.leave(top_net, plate_x, riser, "above", level=3)
    bottom_x = x + 0.75 * size
    drawing.box("metal5", bottom_x - 1.0, y + size - 6.0, bottom_x + 1.0, riser + 0.5, row.cell)
    drawing.stack(bottom_x, riser, 3, 4, into=row.cell)
    row.leave(bottom_net, bottom_x, riser, "above", level=3)
    row.grow(x - 0.6, y - 0.6, x + size + 0.6, top)
    return x + size + 0.6


def passive_row(drawing, spec):
    row = Row(drawing, "passive_row")
    top = SEGMENT
    x = degeneration(row, spec, 0.0, top) + GROUP_GAP
    length, ends = spec["second_resistor"]
    x = folded(row, "rppd", length, ends, x, top) + GROUP_GAP
    length, ends = spec["zero_resistor"]
    x = folded(row, "rhigh", length, ends, x, top) + GROUP_GAP
    miller(row, spec, x, top)
    return row


# GUARD RINGS
def tie_width(kind):
    return 0.78 if kind == "p" else 1.0


def oxide(row):
    """One ThickGateOx shape over the row, since the cells' own shapes lie closer than their spacing."""
    layer = row.drawing.layers["thickgateox"]
    box = row.cell.dbbox_per_layer(layer)
    row.drawing.box("thickgateox", box.left, box.bottom, box.right, box.top, row.cell)


# CHANNELS
def channel_tracks(nets, top):
    """Track y of every net in a channel, top to bottom from y = top."""
    unknown = set(nets) - set(TRACKS)
    if unknown:
        raise SystemExit(f"no track for {sorted(unknown)}")
    ordered = [net for net in TRACKS if net in nets]
    return {net: top - index * TRACK_PITCH for index, net in enumerate(ordered)}


def check_spacing(verticals):
    """Same-layer verticals of different nets in one channel must keep their pads apart."""
    for layer in ("metal2", "metal4"):
        lines = sorted((x, net) for kind, net, x in verticals if kind == layer)
        for (x1, net1), (x2, net2) in zip(lines, lines[1:]):
            if x2 - x1 < 0.6 and net1 != net2:
                raise SystemExit(f"{layer} lines of {net1} and {net2} too close at x = {x1:.2f}")


def wire(drawing, terminals, tracks, used):
    """Each terminal drops on Metal2 or rises on Metal4 to its net's track."""
    verticals = []
    for net, x, y, side, level in terminals:
        track = tracks[net]
        if side == "below":
            drawing.stack(x, y, level, 1)
            drawing.box("metal2", x - 0.1, track, x + 0.1, y)
            drawing.stack(x, track, 1, 2)
            verticals.append(("metal2", net, x))
        else:
            if level < 3:
                drawing.stack(x, y, level, 3)
            drawing.box("metal4", x - 0.1, y, x + 0.1, track)
            drawing.stack(x, track, 2, 3)
            verticals.append(("metal4", net, x))
        used.setdefault((net, track), []).append(x)
    check_spacing(verticals)


# VERTICAL PLAN
def stack_rows(drawing, rows, kinds, rails):
    """Places the rows bottom up with a channel between each pair, and returns
    each row's offset and ring box and each channel's nets and top track."""
    left = min(row.left for row in rows.values()) - RING_MARGIN
    right = max(row.right for row in rows.values()) + RING_MARGIN
    channels = {
        "B": ({t[0] for t in rows["middle"].terminals if t[3] == "below"}
              | {t[0] for t in rows["lower"].terminals} | {rails["middle"], rails["lower"]}),
        "A": ({t[0] for t in rows["upper"].terminals}
              | {t[0] for t in rows["middle"].terminals if t[3] == "above"} | {rails["upper"]}),
    }
    offsets, boxes, tops = {}, {}, {}
    y = 0.0
    for name, above in (("lower", "B"), ("middle", "A"), ("upper", None)):
        row = rows[name]
        thick = tie_width(kinds[name])
        offsets[name] = y + thick + RING_MARGIN - row.bottom
        boxes[name] = (left, offsets[name] + row.bottom - RING_MARGIN,
                       right, offsets[name] + row.top + RING_MARGIN)
        drawing.place(row.cell, 0, offsets[name])
        if above:
            bottom = boxes[name][3] + thick + CHANNEL_MARGIN
            tops[above] = bottom + (len(channels[above]) - 1) * TRACK_PITCH
            y = tops[above] + CHANNEL_MARGIN
    return offsets, boxes, {key: channel_tracks(channels[key], tops[key]) for key in channels}


# BUSES
def buses(drawing, rows, offsets, boxes, kinds, rails, tracks):
    """Rings tied to their rails, every terminal to its track, and the spines."""
    def shifted(name, side=None):
        return [(net, x, y + offsets[name], s, level)
                for net, x, y, s, level in rows[name].terminals if side in (None, s)]

    corner = boxes["upper"][0] - 0.4
    rings = {name: drawing.ring(kinds[name], *boxes[name], nwell=1.0)
             for name in ("upper", "middle", "lower")}
    low = rings["upper"]["bottom"]
    upper_rail = (rails["upper"], corner, (low[1] + low[3]) / 2, "below", 0)
    low = rings["middle"]["bottom"]
    middle_rail = (rails["middle"], corner, (low[1] + low[3]) / 2, "below", 0)
    high = rings["lower"]["top"]
    lower_rail = (rails["lower"], corner, (high[1] + high[3]) / 2, "above", 0)

    used = {}
    wire(drawing, shifted("upper") + [upper_rail] + shifted("middle", "above"), tracks["A"], used)
    wire(drawing, shifted("middle", "below") + [middle_rail] + shifted("lower") + [lower_rail],
         tracks["B"], used)

    # Nets on both channels meet on Metal4 spines right of the rings.
    x = boxes["upper"][2] + 2.5
    for net in [net for net in TRACKS if net in tracks["A"] and net in tracks["B"]]:
        low_y, high_y = tracks["B"][net], tracks["A"][net]
        drawing.box("metal4", x - 0.15, low_y, x + 0.15, high_y)
        for y in (low_y, high_y):
            drawing.stack(x, y, 2, 3)
            used[(net, y)].append(x)
        x += TRACK_PITCH
    return used


# TRACKS AND PORTS
def tracks_and_ports(drawing, used):
    labelled = set()
    for (net, y), xs in sorted(used.items(), key=lambda item: -item[0][1]):
        drawing.box("metal3", min(xs) - 0.3, y - 0.15, max(xs) + 0.3, y + 0.15)
        if net in PORTS and net not in labelled:
            drawing.label("metal3", net, min(xs) - 0.1, y)
            labelled.add(net)


def draw_booster(polarity, path):
    spec = POLARITY[polarity]
    drawing = Drawing("booster_" + polarity)
    rows = {"upper": input_row(drawing, spec), "middle": load_row(drawing, spec),
            "lower": passive_row(drawing, spec)}
    for name in ("upper", "middle"):
        oxide(rows[name])
    well = {"p": "n", "n": "p"}
    kinds = {"upper": well[spec["input"]], "middle": well[spec["load"]], "lower": "p"}
    rails = {"upper": spec["input_rail"], "middle": spec["load_rail"], "lower": "VSS"}
    offsets, boxes, tracks = stack_rows(drawing, rows, kinds, rails)
    used = buses(drawing, rows, offsets, boxes, kinds, rails, tracks)
    tracks_and_ports(drawing, used)
    drawing.write(path)


if __name__ == "__main__":
    os.makedirs("build/layout", exist_ok=True)
    for polarity in sys.argv[1:] or ["n", "p"]:
        draw_booster(polarity, f"build/layout/booster_{polarity}.gds")
