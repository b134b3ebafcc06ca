import os

from drawing import Drawing

# PLACEMENT (um)
GAP = 1.8
WELL_SPACER = 8.0
TRACK_PITCH = 1.0
CHANNEL_MARGIN = 1.2
RING_GAP = 1.5
NWELL_MARGIN = 1.0
OXIDE_MARGIN = 0.62

# THRESHOLD RESISTORS
# XRH and XRL are eight straight rppd segments each, interdigitated. Eight
# segments of 10.84 um, heads included, have the resistance of the schematic's
# 21.2 um with three bends within 0.03 % at typical and 0.3 % at the corners.
SEGMENT_LENGTH = 10.84
SEGMENT_PITCH = 2.0
SEGMENTS = "HLLHHLLHHLLHHLLH"
RESISTOR_ENDS = {"H": ("VH", "VREF"), "L": ("VREF", "VL")}

# DEVICES
# name: (kind, w, l, fingers, drain, gate, source, channels of drain, gate and source).
# Multiplied devices are drawn as fingers or as parallel pieces, which LVS merges.
COMPARATOR = {
    "XT1": ("p", 4, 4, 4, "T1S", "PB", "VDD", "BBB"),
    "XS1": ("p", 2, 0.45, 1, "T1", "ENB", "T1S", "BBB"),
    "XM1": ("p", 50, 2, 5, "A1", "INP", "T1", "AAB"),
    "XM2": ("p", 50, 2, 5, "A2", "INM", "T1", "AAB"),
    "DUMMY": ("p", 10, 2, 1, "VDD", "VDD", "VDD", "BBB"),
    "XL1A": ("n", 1, 10, 1, "A1", "A1", "A1S", "AAA"),
    "XL1B": ("n", 1, 10, 1, "A1S", "A1", "VSS", "AAA"),
    "XL2A": ("n", 1, 10, 1, "A2", "A2", "A2S", "AAA"),
    "XL2B": ("n", 1, 10, 1, "A2S", "A2", "VSS", "AAA"),
    "XT2": ("p", 2, 4, 2, "T2S", "PB", "VDD", "BBB"),
    "XS2": ("p", 1, 0.45, 1, "T2", "ENB", "T2S", "BBB"),
    "XM3": ("p", 10, 4, 1, "B1", "A2", "T2", "AAB"),
    "XM4": ("p", 10, 4, 1, "B2", "A1", "T2", "AAB"),
    "XL3": ("n", 2, 10, 1, "B1", "B1", "VSS", "AAA"),
    "XL4": ("n", 2, 10, 1, "B2", "B1", "VSS", "AAA"),
    "XT3": ("p", 1, 4, 1, "T3S", "PB", "VDD", "BBB"),
    "XS3": ("p", 1, 0.45, 1, "O", "ENB", "T3S", "AAB"),
    "XN5": ("n", 1, 2, 1, "O", "B2", "VSS", "AAA"),
    "XNOA": ("n", 0.5, 0.45, 1, "OUT", "O", "VSS", "AAA"),
    "XNOB": ("n", 0.5, 0.45, 1, "OUT", "ENB", "VSS", "AAA"),
    "XPOA": ("p", 2, 0.45, 1, "X", "O", "VDD", "AAB"),
    "XPOB": ("p", 2, 0.45, 1, "OUT", "ENB", "X", "AAA"),
    "XOFFB": ("n", 0.5, 0.45, 1, "B2", "ENB", "VSS", "AAA"),
    "XOFFO": ("p", 0.5, 0.45, 1, "O", "EN", "VDD", "ABB"),
}
TOP = {
    "XPN0": ("p", 1, 4, 1, "PN0", "PB", "VDD", "BBB"),
    "XPN1": ("p", 1, 4, 1, "PN1", "PB", "VDD", "BBB"),
    "XSN0": ("p", 1, 0.45, 1, "NB", "ENB", "PN0", "AAB"),
    "XSN1": ("p", 1, 0.45, 1, "NB", "ENB", "PN1", "AAB"),
    "XMNB": ("n", 2, 8, 1, "NB", "NB", "VSS", "AAA"),
    "XOFFNB": ("n", 0.5, 0.45, 1, "NB", "ENB", "VSS", "AAA"),
    "XPH0": ("p", 1, 4, 1, "PH0", "PB", "VDD", "BBB"),
    "XPH1": ("p", 1, 4, 1, "PH1", "PB", "VDD", "BBB"),
    "XSH0": ("p", 1, 0.45, 1, "VH", "ENB", "PH0", "AAB"),
    "XSH1": ("p", 1, 0.45, 1, "VH", "ENB", "PH1", "AAB"),
    "XMNL": ("n", 2, 8, 1, "VL", "NB", "VSS", "AAA"),
}

# The comparators' ports as the schematic connects them
SIDES = {
    "XCH": {"INP": "ELEC", "INM": "VH", "OUT": "ABOVE"},
    "XCL": {"INP": "VL", "INM": "ELEC", "OUT": "BELOW"},
}
RAILS = {"VDD", "VSS", "PB", "EN", "ENB"}

# ROWS
# Items of XCH's half from the left, (name, mirrored). XCL's half is its mirror
# image right of the centre group.
ROWS = {
    "n": {
        "half": [("XL3", 0), ("XL4", 1), ("XOFFB", 0), ("XN5", 0), ("XNOA", 0), ("XNOB", 0),
                 ("XL1B", 0), ("XL1A", 0), ("XL2A", 1), ("XL2B", 1)],
        "centre": [("XOFFNB", 0), ("XMNB", 0), ("RESISTORS", 0), ("XMNL", 1)],
    },
    "p1": {
        "half": [("XM3", 0), ("XM4", 1), ("SPACER", 0), ("XPOB", 0), ("XPOA", 0), ("XOFFO", 0),
                 ("XS3", 0), ("DUMMY", 0), ("XM1", 0), ("XM2", 0), ("XM2", 1), ("XM1", 1),
                 ("DUMMY", 1)],
        "centre": [("XSH0", 0), ("XSN0", 0), ("XSN1", 1), ("XSH1", 1)],
    },
    "p2": {
        "half": [("XT3", 0), ("XT2", 0), ("XS2", 0), ("XS1", 0), ("XT1", 0), ("XT1", 1)],
        "centre": [("XPH0", 0), ("XPN0", 0), ("XPN1", 1), ("XPH1", 1)],
    },
}
# XM3 and XM4 have their bulks on T2, so they sit in a well of their own.
T2_WELL = ("XM3", "XM4")

# Tracks from the bottom of each channel up. Internal nets of the two
# comparators share a track, one in each half, and so do nets whose spans
# never meet (SHARED).
CHANNELS = {
    "A": ["VSS", "NB", "VHL", "VREF", "ELEC", "A1", "A1S", "A2", "A2S",
          "B1", "B2", "O", "X", "OUT", "ENB"],
    "B": ["ENB", "T1", "T1S", "T2", "T2S", "T3S", "PH1", "EN", "PB", "VDD"],
}
SHARED = {"VH": "VHL", "VL": "VHL", "ABOVE": "OUT", "BELOW": "OUT",
          "PN0": "T1S", "PH0": "T2S", "PN1": "T3S"}
PORTS = {"VDD": "B", "VSS": "A", "ELEC": "A", "VREF": "A", "PB": "B", "EN": "B",
         "ENB": "A", "ABOVE": "A", "BELOW": "A"}


def spec(name):
    return COMPARATOR.get(name) or TOP[name]


def length(name):
    if name == "RESISTORS":
        return (len(SEGMENTS) - 1) * SEGMENT_PITCH + 1.0
    if name == "SPACER":
        return WELL_SPACER
    _, _, l, fingers, _, _, _, _ = spec(name)
    return fingers * (l + 0.38) + 0.30


def finger(name):
    _, w, _, fingers, _, _, _, _ = spec(name)
    return w / fingers


def net(side, local):
    if side is None or local in RAILS:
        return local
    return SIDES[side].get(local, side + "." + local)


# PLACEMENT
def row_places(row):
    """(name, side, x, mirrored) from the left, centred on the block's axis."""
    half = ROWS[row]["half"]
    items = [(name, "XCH", mirrored) for name, mirrored in half]
    items += [(name, None, mirrored) for name, mirrored in ROWS[row]["centre"]]
    items += [(name, "XCL", not mirrored) for name, mirrored in reversed(half)]
    width = sum(length(name) for name, _, _ in items) + GAP * (len(items) - 1)
    places = []
    x = -width / 2
    for name, side, mirrored in items:
        places.append((name, side, x, bool(mirrored)))
        x += length(name) + GAP
    return places


def devices(row):
    return [place for place in row_places(row) if place[0] not in ("RESISTORS", "SPACER")]


def extent(places):
    return places[0][2] - 0.7, places[-1][2] + length(places[-1][0]) + 0.7


def draw_device(drawing, name, side, x, y, mirrored, gate_side):
    kind, w, l, fingers, drain, gate, source, channels = spec(name)
    device = drawing.mos(kind, w, l, x, y, ng=fingers, gate_side=gate_side)
    terminals = []
    middle = y + w / fingers / 2
    for index, strip in enumerate(device["strips"]):
        position = fingers - index if mirrored else index
        if position % 2 == 0:
            terminals.append((net(side, source), strip, middle, channels[2]))
        else:
            terminals.append((net(side, drain), strip, middle, channels[0]))

    # gate contact on the device's outer side
    via, strap = drawing.gate_tab(device, x, x + length(name), mirrored)
    terminals.append((net(side, gate), via, strap, channels[1]))
    return terminals


def draw_row(drawing, row, y, gate_side):
    """Bottoms at y for a PMOS row; an NMOS row hangs from y with its gates above."""
    terminals = []
    for name, side, x, mirrored in devices(row):
        bottom = y - finger(name) if gate_side == "above" else y
        terminals += draw_device(drawing, name, side, x, bottom, mirrored, gate_side)
    return terminals


def draw_oxide(drawing, row, bottom, top):
    """One ThickGateOx piece over each run of transistors, since the devices' own
    oxide shapes are closer than their spacing rule."""
    runs = [[]]
    for place in row_places(row):
        if place[0] in ("RESISTORS", "SPACER"):
            runs.append([])
        else:
            runs[-1].append(place)
    for run in runs:
        if run:
            left = run[0][2]
            right = run[-1][2] + length(run[-1][0])
            drawing.box("thickgateox", left - OXIDE_MARGIN, bottom - OXIDE_MARGIN,
                        right + OXIDE_MARGIN, top + OXIDE_MARGIN)


# RESISTOR ARRAY
def draw_resistors(drawing, x, head_top):
    """Segments from x with their top heads at head_top; returns the end terminals."""
    segment = drawing.pcell("rppd", w="1u", l=f"{SEGMENT_LENGTH:g}u", b=0)
    body = head_top - 0.23 - SEGMENT_LENGTH
    heads = {"top": head_top, "bottom": body - 0.28}
    for index in range(len(SEGMENTS)):
        drawing.place(segment, x + index * SEGMENT_PITCH, body)

    # Each chain alternates bottom and top links from its first segment. Neighbours
    # join on Metal1 and the others on Metal2, which passes over the heads between.
    terminals = []
    for letter, (start, end) in RESISTOR_ENDS.items():
        chain = [index for index, each in enumerate(SEGMENTS) if each == letter]
        for number, (one, other) in enumerate(zip(chain, chain[1:])):
            side = "bottom" if number % 2 == 0 else "top"
            y = heads[side]
            x1, x2 = x + one * SEGMENT_PITCH + 0.5, x + other * SEGMENT_PITCH + 0.5
            if other == one + 1:
                drawing.box("metal1", x1 - 0.48, y - 0.15, x2 + 0.48, y + 0.15)
                continue
            link = y + 0.8 if side == "top" else y - 0.8
            for xh in (x1, x2):
                drawing.stack(xh, y, 0, 1)
                drawing.box("metal2", xh - 0.1, min(y, link), xh + 0.1, max(y, link))
            drawing.box("metal2", x1 - 0.1, link - 0.15, x2 + 0.1, link + 0.15)
        terminals.append((start, x + chain[0] * SEGMENT_PITCH + 0.5, head_top, "A"))
        terminals.append((end, x + chain[-1] * SEGMENT_PITCH + 0.5, head_top, "A"))
    return terminals


def resistor_height():
    return 0.5 + 0.23 + SEGMENT_LENGTH + 0.28 + 0.8 + 0.15


def bar_point(bars, side, x):
    x1, y1, x2, y2 = bars[side]
    return x, (y1 + y2) / 2


# ROUTING
def route(drawing, terminals, tracks, risers):
    """Terminals below a channel rise on Metal2, those above drop on Metal4, to
    Metal3 tracks; a riser joins one net's tracks in two channels on Metal2."""
    used = {}

    def track(channel, name):
        local = name.split(".")[-1]
        local = SHARED.get(local, local)
        if local not in tracks[channel]:
            raise SystemExit(f"no track for {name} in channel {channel}")
        return tracks[channel][local]

    for name, x, y, channel in terminals:
        y_track = track(channel, name)
        drawing.drop(x, y, y_track)
        used.setdefault((channel, name), []).append(x)

    for name, x, low, high in risers:
        y1, y2 = track(low, name), track(high, name)
        drawing.stack(x, y1, 1, 2)
        drawing.stack(x, y2, 1, 2)
        drawing.box("metal2", x - 0.1, y1, x + 0.1, y2)
        used.setdefault((low, name), []).append(x)
        used.setdefault((high, name), []).append(x)

    spans = {}
    for (channel, name), xs in used.items():
        y = track(channel, name)
        left, right = min(xs) - 0.3, max(xs) + 0.3
        for other_left, other_right, other in spans.get((channel, y), []):
            if left < other_right + 0.5 and other_left < right + 0.5:
                raise SystemExit(f"{name} and {other} overlap on one track in channel {channel}")
        spans.setdefault((channel, y), []).append((left, right, name))
        # as wide as the via pads, so pads of one net close together leave no notch
        drawing.box("metal3", left, y - 0.195, right, y + 0.195)
        if PORTS.get(name) == channel:
            drawing.label("metal3", name, min(xs) - 0.1, y)


# FLOORPLAN
def draw_monitor(path):
    drawing = Drawing("electrode_monitor")
    tracks = {}

    def channel(name, bottom):
        tracks[name] = {net: bottom + index * TRACK_PITCH for index, net in enumerate(CHANNELS[name])}
        return bottom + (len(CHANNELS[name]) - 1) * TRACK_PITCH

    # substrate: comparator NMOS, bias sink and the resistor array
    n_left, n_right = extent(row_places("n"))
    n_left, n_right = n_left - RING_GAP, n_right + RING_GAP
    n_bottom = 0.0
    n_y = n_bottom + RING_GAP + resistor_height()
    terminals = draw_row(drawing, "n", n_y, "above")
    array = next(x for name, _, x, _ in row_places("n") if name == "RESISTORS")
    terminals += draw_resistors(drawing, array, n_y - 0.5)
    n_top = n_y + 0.57 + RING_GAP
    n_bars = drawing.ring("p", n_left, n_bottom, n_right, n_top)
    draw_oxide(drawing, "n", n_y - max(finger(name) for name, _, _, _ in devices("n")), n_y + 0.6)
    terminals.append(("VSS", *bar_point(n_bars, "top", n_left + 0.4), "A"))

    # channel A, then the input pairs, their tails' switches and the output stages
    a_top = channel("A", n_top + 0.78 + CHANNEL_MARGIN)
    p1_bottom = a_top + CHANNEL_MARGIN + NWELL_MARGIN + 1.0
    p1_y = p1_bottom + RING_GAP + 0.6
    p1_height = max(finger(name) for name, _, _, _ in devices("p1"))
    terminals += draw_row(drawing, "p1", p1_y, "below")
    p1_top = p1_y + p1_height + RING_GAP
    draw_oxide(drawing, "p1", p1_y - 0.6, p1_y + p1_height)
    wells = {}
    for name, side, x, mirrored in devices("p1"):
        key = side + ".T2" if name in T2_WELL else "VDD"
        wells.setdefault(key, []).append((name, side, x, mirrored))
    for key, places in wells.items():
        left, right = extent(places)
        bars = drawing.ring("n", left - RING_GAP, p1_bottom, right + RING_GAP, p1_top, nwell=NWELL_MARGIN)
        terminals.append((key, *bar_point(bars, "top", left - RING_GAP + 0.4), "B"))

    # channel B, then the tail sources from PB
    b_top = channel("B", p1_top + 1.0 + NWELL_MARGIN + CHANNEL_MARGIN)
    p2_bottom = b_top + CHANNEL_MARGIN + NWELL_MARGIN + 1.0
    p2_y = p2_bottom + RING_GAP + 0.6
    p2_height = max(finger(name) for name, _, _, _ in devices("p2"))
    terminals += draw_row(drawing, "p2", p2_y, "below")
    p2_top = p2_y + p2_height + RING_GAP
    draw_oxide(drawing, "p2", p2_y - 0.6, p2_y + p2_height)
    p2_left, p2_right = extent(row_places("p2"))
    p2_bars = drawing.ring("n", p2_left - RING_GAP, p2_bottom, p2_right + RING_GAP, p2_top,
                            nwell=NWELL_MARGIN)
    terminals.append(("VDD", *bar_point(p2_bars, "bottom", p2_left - RING_GAP + 0.4), "B"))

    # ENB reaches both channels through one riser left of every ring
    riser_x = min(n_left, p2_left - RING_GAP, extent(row_places("p1"))[0] - RING_GAP) - 1.0 - NWELL_MARGIN - 1.0
    route(drawing, terminals, tracks, [("ENB", riser_x, "A", "B")])
    drawing.write(path)


if __name__ == "__main__":
    os.makedirs("build/layout", exist_ok=True)
    draw_monitor("build/layout/electrode_monitor.gds")
