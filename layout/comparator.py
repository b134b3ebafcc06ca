import os

from drawing import Drawing

# PLACEMENT (um)
GAP = 1.8
TRACK_PITCH = 1.0
CHANNEL_MARGIN = 1.2
RING_GAP = 1.5
NWELL_MARGIN = 1.0

# DEVICES
# name: (kind, w, l, fingers, drain, gate, source) of one drawn piece. The bias
# mirror keeps its 2 um units as fingers. XT1 to XT4 are drawn as two mirrored
# halves and each input device as two common-centroid pieces, which LVS merges
# back into the schematic's devices.
DEVICES = {
    "XMB": ("n", 6, 4, 3, "IB", "IB", "VSS"),
    "XT1": ("n", 6, 4, 3, "T1", "IB", "VSS"),
    "XT2": ("n", 4, 4, 2, "T2", "IB", "VSS"),
    "XT3": ("n", 4, 4, 2, "T3", "IB", "VSS"),
    "XT4": ("n", 4, 4, 2, "T4", "IB", "VSS"),
    "XM1A": ("n", 10, 2, 2, "O1M", "INP", "T1"),
    "XM1B": ("n", 10, 2, 2, "O1P", "INM", "T1"),
    "DUMMY": ("n", 5, 2, 1, "VSS", "VSS", "VSS"),
    "XL1A": ("p", 3, 3, 1, "O1M", "O1M", "VDD"),
    "XL1B": ("p", 3, 3, 1, "O1P", "O1P", "VDD"),
    "XM2A": ("n", 8, 1, 2, "O2M", "O1P", "T2"),
    "XM2B": ("n", 8, 1, 2, "O2P", "O1M", "T2"),
    "XL2A": ("p", 2, 2, 1, "O2M", "O2M", "VDD"),
    "XL2B": ("p", 2, 2, 1, "O2P", "O2P", "VDD"),
    "XM3A": ("n", 8, 1, 2, "O3M", "O2P", "T3"),
    "XM3B": ("n", 8, 1, 2, "O3P", "O2M", "T3"),
    "XL3A": ("p", 2, 2, 1, "O3M", "O3M", "VDD"),
    "XL3B": ("p", 2, 2, 1, "O3P", "O3P", "VDD"),
    "XM4A": ("n", 8, 1, 2, "DA", "O3P", "T4"),
    "XM4B": ("n", 8, 1, 2, "DB", "O3M", "T4"),
    "XL4A": ("p", 2, 1, 1, "DA", "DA", "VDD"),
    "XL4B": ("p", 2, 1, 1, "DB", "DB", "VDD"),
    "XPA": ("p", 2, 1, 1, "Y", "DA", "VDD"),
    "XPB": ("p", 2, 1, 1, "DN", "DB", "VDD"),
    "XND": ("n", 1, 1, 1, "DN", "DN", "VSS"),
    "XNO": ("n", 1, 1, 1, "Y", "DN", "VSS"),
    "XI1N": ("n", 1, 0.45, 1, "YB", "Y", "VSS"),
    "XI1P": ("p", 2, 0.4, 1, "YB", "Y", "VDD"),
    "XI2N": ("n", 2, 0.45, 1, "OUT", "YB", "VSS"),
    "XI2P": ("p", 4, 0.4, 1, "OUT", "YB", "VDD"),
}

# ROWS
# Each row is built outward from the block's axis: the centre group in order,
# then mirrored pairs (left, right), then single devices at either end.
ROWS = {
    "bias": {
        "centre": ["XMB"],
        "pairs": [("XT1", "XT1"), ("XT2", "XT2"), ("XT3", "XT3"), ("XT4", "XT4")],
        "left": [], "right": [],
        "channels": {"drain": "B", "gate": "B", "source": "B"},
    },
    "signal": {
        "centre": ["DUMMY", "XM1A", "XM1B", "XM1B", "XM1A", "DUMMY"],
        "pairs": [("XM2A", "XM2B"), ("XM3A", "XM3B"), ("XM4A", "XM4B")],
        "left": ["XI1N", "XI2N"], "right": ["XND", "XNO"],
        "channels": {"drain": "A", "gate": "A", "source": "B"},
    },
    "pmos": {
        "centre": [],
        "pairs": [("XL1A", "XL1B"), ("XL2A", "XL2B"), ("XL3A", "XL3B"), ("XL4A", "XL4B"), ("XPA", "XPB")],
        "left": ["XI1P", "XI2P"], "right": [],
        "channels": {"drain": "A", "gate": "A", "source": "A"},
    },
}

# Tracks from the bottom of each channel up. In channel A the nets that fall
# as the comparator trips lie below VSS and those that rise above it, so no
# two neighbours swing apart.
CHANNELS = {
    "B": ["T1", "T2", "T3", "T4", "IB", "VSS"],
    "A": ["INP", "INM", "O1M", "O2M", "O3M", "DA", "DN", "YB", "VSS",
          "O1P", "O2P", "O3P", "DB", "Y", "OUT", "VDD"],
}
PORTS = {"VDD": "A", "VSS": "A", "INP": "A", "INM": "A", "OUT": "A", "IB": "B"}


def active_length(name):
    _, _, l, fingers, _, _, _ = DEVICES[name]
    return fingers * (l + 0.38) + 0.30


def finger(name):
    _, w, _, fingers, _, _, _ = DEVICES[name]
    return w / fingers


# PLACEMENT
def row_places(row):
    """(device, x, mirrored) left to right; devices right of the axis are mirrored."""
    spec = ROWS[row]
    places = []
    centre = spec["centre"]
    width = sum(active_length(name) for name in centre) + GAP * (len(centre) - 1)
    x = -width / 2
    for name in centre:
        places.append((name, x, x + active_length(name) / 2 > 0))
        x += active_length(name) + GAP
    left_edge, right_edge = (-width / 2, width / 2) if centre else (-GAP / 2, GAP / 2)
    outward = list(spec["pairs"])
    for name in spec["left"]:
        outward.append((name, None))
    for name in spec["right"]:
        outward.append((None, name))
    for name_left, name_right in outward:
        if name_left:
            left_edge -= GAP + active_length(name_left)
            places.append((name_left, left_edge, False))
        if name_right:
            places.append((name_right, right_edge + GAP, True))
            right_edge += GAP + active_length(name_right)
    return sorted(places, key=lambda place: place[1])


def row_extent(row):
    places = row_places(row)
    return places[0][1] - 0.7, places[-1][1] + active_length(places[-1][0]) + 0.7


def row_height(row):
    return max(finger(name) for name, _, _ in row_places(row))


def draw_row(drawing, row, y, gate_side):
    """Draws a row with its bottoms at y and returns its terminals (net, x, y, channel)."""
    channels = ROWS[row]["channels"]
    terminals = []
    for name, x, mirrored in row_places(row):
        kind, w, l, fingers, drain, gate, source = DEVICES[name]
        device = drawing.mos(kind, w, l, x, y, ng=fingers, gate_side=gate_side)
        middle = y + w / fingers / 2
        for index, strip in enumerate(device["strips"]):
            position = fingers - index if mirrored else index
            role = "source" if position % 2 == 0 else "drain"
            terminals.append((source if role == "source" else drain, strip, middle, channels[role]))

        # gate contact on the device's outer side
        via, strap = drawing.gate_tab(device, x, x + active_length(name), mirrored)
        terminals.append((gate, via, strap, channels["gate"]))
    return terminals


# ROUTING
def route(drawing, terminals, tracks):
    """Terminals below a channel rise on Metal2, those above drop on Metal4, to Metal3 tracks."""
    used = {}
    for net, x, y, channel in terminals:
        if net not in tracks[channel]:
            raise SystemExit(f"no track for {net} in channel {channel}")
        track = tracks[channel][net]
        drawing.drop(x, y, track)
        used.setdefault((channel, net), []).append(x)

    for (channel, net), xs in used.items():
        y = tracks[channel][net]
        # as wide as the via pads, so pads of one net close together leave no notch
        drawing.box("metal3", min(xs) - 0.3, y - 0.195, max(xs) + 0.3, y + 0.195)
        if PORTS.get(net) == channel:
            drawing.label("metal3", net, min(xs) - 0.1, y)


# FLOORPLAN
def draw_comparator(path):
    drawing = Drawing("comparator")
    left = min(row_extent(row)[0] for row in ROWS) - RING_GAP
    right = max(row_extent(row)[1] for row in ROWS) + RING_GAP
    tracks = {}

    def channel(name, bottom):
        tracks[name] = {net: bottom + index * TRACK_PITCH for index, net in enumerate(CHANNELS[name])}
        return bottom + (len(CHANNELS[name]) - 1) * TRACK_PITCH

    # substrate side: bias row, channel B, signal row
    n_bottom = 0.0
    bias_y = n_bottom + RING_GAP
    terminals = draw_row(drawing, "bias", bias_y, "above")
    b_top = channel("B", bias_y + row_height("bias") + 0.57 + CHANNEL_MARGIN)
    signal_y = b_top + CHANNEL_MARGIN
    terminals += draw_row(drawing, "signal", signal_y, "above")
    n_top = signal_y + row_height("signal") + 0.57 + RING_GAP
    n_bars = drawing.ring("p", left, n_bottom, right, n_top)

    # channel A, then the well with the loads and the output PMOS
    a_top = channel("A", n_top + 0.78 + CHANNEL_MARGIN)
    p_bottom = a_top + CHANNEL_MARGIN + NWELL_MARGIN + 1.0
    pmos_y = p_bottom + RING_GAP + 0.6
    terminals += draw_row(drawing, "pmos", pmos_y, "below")
    p_top = pmos_y + row_height("pmos") + RING_GAP
    p_left, p_right = row_extent("pmos")
    p_left, p_right = p_left - RING_GAP, p_right + RING_GAP
    p_bars = drawing.ring("n", p_left, p_bottom, p_right, p_top, nwell=NWELL_MARGIN)

    # Each ring's thick oxide is drawn as one piece over it, since the devices'
    # own oxide shapes are closer than their spacing rule.
    for x1, y1, x2, y2, thick in ((left, n_bottom, right, n_top, 0.78),
                                  (p_left, p_bottom, p_right, p_top, 1.0)):
        drawing.box("thickgateox", x1 - thick - 0.3, y1 - thick - 0.3, x2 + thick + 0.3, y2 + thick + 0.3)

    # rails to the rings
    x1, y1, x2, y2 = n_bars["left"]
    terminals.append(("VSS", (x1 + x2) / 2, tracks["B"]["VSS"], "B"))
    x1, y1, x2, y2 = n_bars["top"]
    terminals.append(("VSS", left + 0.4, (y1 + y2) / 2, "A"))
    x1, y1, x2, y2 = p_bars["bottom"]
    terminals.append(("VDD", p_left + 0.4, (y1 + y2) / 2, "A"))

    route(drawing, terminals, tracks)
    drawing.write(path)


if __name__ == "__main__":
    os.makedirs("build/layout", exist_ok=True)
    draw_comparator("build/layout/comparator.gds")
