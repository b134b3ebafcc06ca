import os
import sys

from drawing import Drawing

# ARRAY GEOMETRY (um)
ROW_PITCH = 2.6
STRIP_WIDTH = 4.0
CHANNEL = 0.6 + STRIP_WIDTH + 0.8 + 1.4 + 0.8 + STRIP_WIDTH + 0.6
TRACK_PITCH = 0.8
COLUMNS = 3
ROWS = 47
TAP_ROW = 23
# Substrate or well ties run across the array between these row pairs, so every
# device lies within the 20 um latch-up distance of a tie.
TIE_AFTER = (5, 11, 17, 28, 34, 40)
COM_STRAP_ROWS = (18, 21)
MAIN_STRAP_ROWS = (25, 28)

POLARITY = {
    "n": {
        "device": "nmosHV", "length": "10u", "count": 5, "act": 10.68,
        "rail_gate": "VDD", "rail_bulk": "VSS", "trim_gate": "TG",
        "periphery": [
            ("XEIP", "p", "2u", "0.45u", "ENB", "EN", "VDD"),
            ("XTIP0", "p", "2u", "0.45u", "TB0", "T0", "VDD"),
            ("XTIP1", "p", "2u", "0.45u", "TB1", "T1", "VDD"),
            ("XTIP2", "p", "2u", "0.45u", "TB2", "T2", "VDD"),
            ("XTIP3", "p", "2u", "0.45u", "TB3", "T3", "VDD"),
            ("XTIP4", "p", "2u", "0.45u", "TB4", "T4", "VDD"),
            ("XTGP0", "p", "2u", "0.45u", "TG0", "TB0", "VDD"),
            ("XTGP1", "p", "2u", "0.45u", "TG1", "TB1", "VDD"),
            ("XTGP2", "p", "2u", "0.45u", "TG2", "TB2", "VDD"),
            ("XTGP3", "p", "2u", "0.45u", "TG3", "TB3", "VDD"),
            ("XTGP4", "p", "2u", "0.45u", "TG4", "TB4", "VDD"),
            ("XEIN", "n", "1u", "0.45u", "ENB", "EN", "VSS"),
            ("XTIN0", "n", "1u", "0.45u", "TB0", "T0", "VSS"),
            ("XTIN1", "n", "1u", "0.45u", "TB1", "T1", "VSS"),
            ("XTIN2", "n", "1u", "0.45u", "TB2", "T2", "VSS"),
            ("XTIN3", "n", "1u", "0.45u", "TB3", "T3", "VSS"),
            ("XTIN4", "n", "1u", "0.45u", "TB4", "T4", "VSS"),
            ("XTGN0", "n", "1u", "0.45u", "TG0", "TB0", "VSS"),
            ("XTGN1", "n", "1u", "0.45u", "TG1", "TB1", "VSS"),
            ("XTGN2", "n", "1u", "0.45u", "TG2", "TB2", "VSS"),
            ("XTGN3", "n", "1u", "0.45u", "TG3", "TB3", "VSS"),
            ("XTGN4", "n", "1u", "0.45u", "TG4", "TB4", "VSS"),
            ("XRB", "n", "1u", "6u", "REPX", "IB", "VSS"),
            ("XRD0", "n", "2u", "2u", "IB", "IB", "REPX"),
            ("XRD1", "n", "2u", "2u", "IB", "IB", "REPX"),
            ("XRD2", "n", "2u", "2u", "IB", "IB", "REPX"),
            ("XRD3", "n", "2u", "2u", "IB", "IB", "REPX"),
            ("XGS", "n", "1u", "0.45u", "IB", "EN", "GT"),
            ("XGO", "n", "1u", "0.45u", "GT", "ENB", "VSS"),
            ("XCLCOM", "n", "1u", "0.45u", "COM", "ENB", "REPX"),
            ("XCLTAP", "n", "1u", "0.45u", "TAP", "ENB", "REPX"),
            ("XTC", "n", "2u", "2u", "SUM", "GT", "TAP"),
            ("XCLMAIN", "n", "1u", "0.45u", "MAIN", "ENB", "REPX"),
        ],
        "cap_bottom": "VSS",
    },
    "p": {
        "device": "pmosHV", "length": "6.5u", "count": 2, "act": 7.18,
        "rail_gate": "VSS", "rail_bulk": "VDD", "trim_gate": "TB",
        "periphery": [
            ("XEIP", "p", "2u", "0.45u", "ENB", "EN", "VDD"),
            ("XTIP0", "p", "2u", "0.45u", "TB0", "T0", "VDD"),
            ("XTIP1", "p", "2u", "0.45u", "TB1", "T1", "VDD"),
            ("XTIP2", "p", "2u", "0.45u", "TB2", "T2", "VDD"),
            ("XTIP3", "p", "2u", "0.45u", "TB3", "T3", "VDD"),
            ("XTIP4", "p", "2u", "0.45u", "TB4", "T4", "VDD"),
            ("XRB", "p", "1u", "3u", "REPX", "IB", "VDD"),
            ("XRD0", "p", "4u", "2u", "IB", "IB", "REPX"),
            ("XRD1", "p", "4u", "2u", "IB", "IB", "REPX"),
            ("XRD2", "p", "4u", "2u", "IB", "IB", "REPX"),
            ("XRD3", "p", "4u", "2u", "IB", "IB", "REPX"),
            ("XGS", "p", "2u", "0.4u", "IB", "ENB", "GT"),
            ("XGO", "p", "2u", "0.4u", "GT", "EN", "VDD"),
            ("XCLCOM", "p", "1u", "0.4u", "COM", "EN", "REPX"),
            ("XCLTAP", "p", "1u", "0.4u", "TAP", "EN", "REPX"),
            ("XTC", "p", "4u", "2u", "SUM", "GT", "TAP"),
            ("XCLMAIN", "p", "1u", "0.4u", "MAIN", "EN", "REPX"),
            ("XEIN", "n", "1u", "0.45u", "ENB", "EN", "VSS"),
            ("XTIN0", "n", "1u", "0.45u", "TB0", "T0", "VSS"),
            ("XTIN1", "n", "1u", "0.45u", "TB1", "T1", "VSS"),
            ("XTIN2", "n", "1u", "0.45u", "TB2", "T2", "VSS"),
            ("XTIN3", "n", "1u", "0.45u", "TB3", "T3", "VSS"),
            ("XTIN4", "n", "1u", "0.45u", "TB4", "T4", "VSS"),
        ],
        "cap_bottom": "VDD",
    },
}

# Tracks under the array, from the array down to the devices. TAP sits at the
# bottom, far from MAIN at the top.
TRACKS = ["VSS", "MAIN", "COM", "VDD", "TG0", "TG1", "TG2", "TG3", "TG4",
          "TB0", "TB1", "TB2", "TB3", "TB4", "T0", "T1", "T2", "T3", "T4",
          "EN", "ENB", "IB", "REPX", "GT", "TAP", "SUM"]
PORTS = ["VDD", "VSS", "SUM", "EN", "IB", "T0", "T1", "T2", "T3", "T4"]


# UNIT CELLS
def unit_cell(drawing, spec, dummy):
    name = "unit_dummy" if dummy else "unit"
    cell = drawing.layout.create_cell(name)
    device = drawing.pcell(spec["device"], w="1u", l=spec["length"], ng=1)
    act = spec["act"]
    pitch = act - 0.30
    count = spec["count"]
    for k in range(count):
        x = k * pitch
        drawing.place(device, x, 0, into=cell)
        gate = x + act / 2
        drawing.box("gatpoly", gate - 0.2, 1.18, gate + 0.2, 1.6, cell)
        drawing.box("cont", gate - 0.08, 1.31, gate + 0.08, 1.47, cell)
    first = act / 2
    last = (count - 1) * pitch + act / 2
    if dummy:
        length = (count - 1) * pitch + act
        drawing.box("metal1", 0.07, 1.25, length - 0.07, 1.55, cell)
        for k in range(count + 1):
            x = k * pitch if k < count else length - 0.30
            drawing.box("metal1", x + 0.07, 0.5, x + 0.23, 1.55, cell)
    else:
        drawing.box("metal1", first - 0.15, 1.25, last + 0.15, 1.55, cell)
    return cell


# ARRAY PLAN
def unit_roles(spec):
    """(column, row) -> (A net, B net, gate net, mirrored) for every active unit."""
    trim = spec["trim_gate"]
    roles = {}
    for column in range(COLUMNS):
        for row in range(ROWS):
            roles[(column, row)] = ("COM", "MAIN", spec["rail_gate"], False)
    roles[(1, TAP_ROW)] = ("COM", "TAP", spec["rail_gate"], False)

    # trim bank, symmetric about the tap unit
    # Units of a series chain alternate their orientation, so each inner node
    # has both of its ends in one channel.
    roles[(1, 20)] = ("COM", "R0A", trim + "0", False)
    roles[(1, 21)] = ("R0A", "R0B", trim + "0", True)
    roles[(1, 25)] = ("R0B", "R0C", trim + "0", False)
    roles[(1, 26)] = ("R0C", "MAIN", trim + "0", True)
    roles[(1, 19)] = ("COM", "R1A", trim + "1", False)
    roles[(1, 27)] = ("R1A", "MAIN", trim + "1", True)
    roles[(1, 22)] = ("COM", "MAIN", trim + "2", False)
    for position in [(0, 23), (2, 23)]:
        roles[position] = ("COM", "MAIN", trim + "3", False)
    for position in [(0, 22), (2, 24), (0, 24), (2, 22)]:
        roles[position] = ("COM", "MAIN", trim + "4", False)
    return roles


LOCAL_TRACK = {"R0A": 0, "R0B": 0, "R0C": 0, "TAP": 0, "R1A": 1}


def draw_splitter(polarity, path):
    spec = POLARITY[polarity]
    name = "splitter_" + polarity
    drawing = Drawing(name)
    act = spec["act"]
    length = (spec["count"] - 1) * (act - 0.30) + act
    unit = unit_cell(drawing, spec, dummy=False)
    dummy = unit_cell(drawing, spec, dummy=True)
    roles = unit_roles(spec)

    def column_x(column):
        return (column + 1) * (length + CHANNEL)

    def row_y(row):
        ties = sum(1 for after in TIE_AFTER if row > after)
        return (row + 1 + ties) * ROW_PITCH

    def tie_y(after):
        return row_y(after) + ROW_PITCH + 0.5

    def channel_points(channel):
        """x of the MAIN strip, the local tracks and the COM strip in channel k."""
        start = column_x(channel - 1) + length
        main = start + 0.6 + STRIP_WIDTH / 2
        local = [start + 0.6 + STRIP_WIDTH + 0.8 + 0.2, start + 0.6 + STRIP_WIDTH + 0.8 + 1.2]
        com = column_x(channel) - 0.6 - STRIP_WIDTH / 2
        return main, local, com

    left = column_x(-1) - 3.0
    right = column_x(COLUMNS) + length + 3.0
    bottom = row_y(-1) - 3.0
    top = row_y(ROWS) + 1.0 + 3.0
    center_x = column_x(1) + length / 2

    # UNITS
    for column in range(-1, COLUMNS + 1):
        for row in range(-1, ROWS + 1):
            x, y = column_x(column), row_y(row)
            role = roles.get((column, row))
            if role is None:
                drawing.place(dummy, x, y)
                continue
            mirrored = role[3]
            drawing.place(unit, x + length if mirrored else x, y, mirror=mirrored)

    # The oxide of neighbouring rows is closer than its spacing rule, so each
    # column's oxide is drawn as one piece.
    margin = 0.27 if polarity == "n" else 0.62
    for column in range(-1, COLUMNS + 1):
        x = column_x(column)
        drawing.box("thickgateox", x - margin, row_y(-1) - margin, x + length + margin, row_y(ROWS) + 1.0 + margin)

    # UNIT ENDS
    pads = {}
    local_spans = {}
    for (column, row), (net_a, net_b, gate, mirrored) in roles.items():
        y = row_y(row) + 0.5
        ends = [(net_b, net_a), (net_a, net_b)][0 if mirrored else 1]
        for side, net in zip(("left", "right"), ends):
            channel = column if side == "left" else column + 1
            main, local, com = channel_points(channel)
            if net == "COM":
                target = com
            elif net == "MAIN":
                target = main
            else:
                target = local[LOCAL_TRACK[net]]
                local_spans.setdefault((channel, net), []).append(y)
            edge = column_x(column) + (0.23 if side == "left" else length - 0.23)
            pads.setdefault((channel, row), []).append((side, net, target))
            drawing.box("metal1", edge, y - 0.4, target + (0.155 if side == "right" else -0.155), y + 0.4)
            # Every unit end has the same via pairs up to its strip, so only the
            # tap's two extra levels up to its sense point differ.
            if net == "TAP":
                drawing.stack(target, y, 0, 4, pair=True)
                drawing.label("metal5", "TAP", target, y)
            elif net in ("COM", "MAIN"):
                drawing.stack(target, y, 0, 2, pair=True)
            else:
                drawing.stack(target, y, 0, 1, pair=True)

    for (channel, row), ends in pads.items():
        if len(ends) == 2:
            # a unit's left end lies in the channel's right half, and the reverse
            (_, net_l, target_l), (_, net_r, target_r) = sorted(ends)
            if net_l != net_r and not target_r + 0.5 < target_l:
                raise SystemExit(f"pads cross in channel {channel} row {row}")

    for (channel, net), ys in local_spans.items():
        x = channel_points(channel)[1][LOCAL_TRACK[net]]
        if len(ys) > 1:
            drawing.box("metal2", x - 0.2, min(ys) - 0.2, x + 0.2, max(ys) + 0.2)

    # STRIPS
    first, last = row_y(0) + 0.5, row_y(ROWS - 1) + 0.5
    strips = []
    for channel in range(COLUMNS + 1):
        main, _, com = channel_points(channel)
        if channel > 0:
            strips.append(("MAIN", channel, main))
        if channel < COLUMNS:
            strips.append(("COM", channel, com))
    for net, channel, x in strips:
        for metal in ("metal3", "metal4"):
            drawing.box(metal, x - STRIP_WIDTH / 2, first - 0.3, x + STRIP_WIDTH / 2, last + 0.3)
        for row in range(ROWS):
            for offset in (-1.2, 1.2):
                drawing.square("via3", x + offset, row_y(row) + 0.5, 0.19)

    # STRAPS
    # Each strap reaches the strips through a via field, so the path from the centre
    # column to an outer one stays near the strap's own resistance.
    straps = {"COM": COM_STRAP_ROWS, "MAIN": MAIN_STRAP_ROWS}
    strap_y = {}
    for net, (low, high) in straps.items():
        y1, y2 = row_y(low), row_y(high) + 1.6
        strap_y[net] = (y1 + y2) / 2
        xs = [x for strip_net, _, x in strips if strip_net == net]
        drawing.box("topmetal1", min(xs) - STRIP_WIDTH / 2, y1, max(xs) + STRIP_WIDTH / 2, y2)
        for x in xs:
            drawing.box("metal5", x - STRIP_WIDTH / 2, y1, x + STRIP_WIDTH / 2, y2)
            via = x - STRIP_WIDTH / 2 + 0.3
            while via < x + STRIP_WIDTH / 2 - 0.2:
                yv = y1 + 0.3
                while yv < y2 - 0.2:
                    drawing.square("via4", via, yv, 0.19)
                    yv += 0.48
                via += 0.48
            via = x - STRIP_WIDTH / 2 + 0.7
            while via < x + STRIP_WIDTH / 2 - 0.6:
                yv = y1 + 0.7
                while yv < y2 - 0.6:
                    drawing.square("topvia1", via, yv, 0.42)
                    yv += 0.84
                via += 0.84

    # The DAC and the booster meet the core at the centre column's strips.
    com_port = channel_points(1)[2]
    main_port = channel_points(2)[0]
    drawing.label("topmetal1", "COM", com_port, strap_y["COM"])
    drawing.label("topmetal1", "MAIN", main_port, strap_y["MAIN"])

    # GATE LINES
    drops = []
    gate_offsets = {spec["rail_gate"]: -2.0}
    for bit, offset in enumerate((1.0, 1.8, 2.6, 1.0, 1.8)):
        gate_offsets[spec["trim_gate"] + str(bit)] = offset
    gate_rows = {}
    for (column, row), (_, _, gate, _) in roles.items():
        gate_rows.setdefault((column, gate), []).append(row)
    for (column, gate), rows in gate_rows.items():
        x = column_x(column) + length / 2 + gate_offsets[gate]
        for row in rows:
            drawing.square("via1", x, row_y(row) + 1.4, 0.19)
            drawing.box("metal2", x - 0.2, row_y(row) + 1.4 - 0.2, x + 0.2, row_y(row) + 1.4 + 0.2)
        drawing.box("metal2", x - 0.2, bottom - 2.0, x + 0.2, row_y(max(rows)) + 1.6)
        drawing.stack(x, bottom - 2.0, 1, 3)
        drops.append((gate, x, bottom - 2.0))

    # TAP LINE
    # TAP rises at the tap unit's end and runs down over the centre column's body,
    # so it never runs beside MAIN.
    tap_x = channel_points(2)[1][0]
    tap_y = row_y(TAP_ROW) + 0.5
    drawing.box("metal5", center_x - 0.4, tap_y - 0.4, tap_x + 0.2, tap_y + 0.4)
    drawing.box("metal5", center_x - 0.4, bottom - 2.0, center_x + 0.4, tap_y + 0.4)
    drawing.stack(center_x, bottom - 2.0, 3, 4)
    drops.append(("TAP", center_x, bottom - 2.0))

    # CLAMP CONNECTIONS
    for net, x in (("COM", com_port), ("MAIN", main_port)):
        drawing.box("metal4", x - 0.6, bottom - 2.0, x + 0.6, first)
        drops.append((net, x, bottom - 2.0))

    # GUARD RING AND TIES
    bulk = spec["rail_bulk"]
    tie = "ptap1" if polarity == "n" else "ntap1"
    thick = 0.78 if polarity == "n" else 1.0
    # Tie pieces keep a gap, since abutted taps put their contacts too close, and
    # Metal1 bridges continue each piece's own Metal1.
    gap = 0.6

    def place_tie(x1, y1, x2, y2):
        return drawing.tie(tie[0], x1, y1, x2, y2)

    low = place_tie(left - thick, bottom - thick, right + thick, bottom)
    high = place_tie(left - thick, top, right + thick, top + thick)
    sides = [place_tie(left - thick, bottom + gap, left, top - gap),
             place_tie(right, bottom + gap, right + thick, top - gap)]
    if tie == "ntap1":
        for x in (left - thick, right):
            drawing.box("nbulay", x - 0.24, bottom - thick - 0.24, x + thick + 0.24, top + thick + 0.24)
        for after in TIE_AFTER:
            y = tie_y(after)
            drawing.box("nbulay", left - thick - 0.24, y - 0.24, right + thick + 0.24, y + thick + 0.24)
    for x1, y1, x2, y2 in sides:
        drawing.box("metal1", x1, low[1], x2, y1 + 0.5)
        drawing.box("metal1", x1, y2 - 0.5, x2, high[3])
    for after in TIE_AFTER:
        x1, y1, x2, y2 = place_tie(left + gap, tie_y(after), right - gap, tie_y(after) + thick)
        drawing.box("metal1", sides[0][0], y1, x1 + 0.5, y2)
        drawing.box("metal1", x2 - 0.5, y1, sides[1][2], y2)

    # dummies tie to the ring
    for column in range(-1, COLUMNS + 1):
        for row in (-1, ROWS):
            x = column_x(column)
            y = row_y(row)
            if row == -1:
                drawing.box("metal1", x + 0.07, bottom - 0.3, x + 0.23, y + 0.5)
            else:
                drawing.box("metal1", x + 0.07, y + 1.25, x + 0.23, top + 0.3)
    for row in range(-1, ROWS + 1):
        y = row_y(row)
        drawing.box("metal1", left - 0.3, y + 1.25, column_x(-1) + 0.23, y + 1.55)
        drawing.box("metal1", column_x(COLUMNS) + length - 0.23, y + 1.25, right + 0.3, y + 1.55)

    if polarity == "p":
        drawing.box("nwell", left - thick - 1.0, bottom - thick - 1.0, right + thick + 1.0, top + thick + 1.0)

    # PERIPHERY
    track_y = {net: bottom - thick - 3.0 - index * TRACK_PITCH for index, net in enumerate(TRACKS)}
    device_top = track_y[TRACKS[-1]] - 3.0
    used = {}
    connections = []
    x = left
    groups = [[d for d in spec["periphery"] if d[1] == "p"], [d for d in spec["periphery"] if d[1] == "n"]]
    for group_index, group in enumerate(groups):
        group_left = x
        x += 1.0
        kind = "p" if group_index == 0 else "n"
        for name_, _, width, gate_length, drain, gate, source in group:
            w = float(width[:-1])
            l = float(gate_length[:-1])
            cell = drawing.pcell("pmosHV" if kind == "p" else "nmosHV", w=width, l=gate_length, ng=1)
            y = device_top - w
            x += 1.2
            drawing.place(cell, x, y)
            act = l + 0.68
            gate_x = x + 0.34 + l / 2
            drawing.box("gatpoly", x + 0.34, y - 0.6, x + 0.34 + l, y - 0.18)
            drawing.box("cont", gate_x - 0.08, y - 0.5, gate_x + 0.08, y - 0.34)
            drawing.box("metal1", x - 0.655, y - 0.57, gate_x + 0.15, y - 0.27)
            connections.append((gate, x - 0.5, y - 0.42))
            connections.append((source, x + 0.15, y + w / 2))
            connections.append((drain, x + act - 0.15, y + w / 2))
            x += act + (1.6 if kind == "p" else 1.0)
        group_right = x + 0.6
        tie_y_ = device_top - 6.5
        if kind == "p":
            drawing.box("nwell", group_left - 0.4, tie_y_ - 1.5, group_right + 0.4, device_top + 1.0)
            drawing.place(drawing.pcell("ntap1", w=f"{group_right - group_left:.2f}u", l="1.00u"), group_left, tie_y_)
            rail = "VDD"
        else:
            drawing.place(drawing.pcell("ptap1", w=f"{group_right - group_left:.2f}u", l="0.78u"), group_left, tie_y_)
            rail = "VSS"
        tie_x = group_left + 0.4
        drawing.stack(tie_x, tie_y_ + 0.39, 0, 1)
        drawing.box("metal2", tie_x - 0.2, tie_y_ + 0.2, tie_x + 0.2, track_y[rail] + 0.2)
        drawing.stack(tie_x, track_y[rail], 1, 2)
        used.setdefault(rail, []).append(tie_x)
        x += 4.0

    for net, xt, yt in connections:
        drawing.stack(xt, yt, 0, 1)
        drawing.box("metal2", xt - 0.1, yt - 0.145, xt + 0.1, track_y[net] + 0.145)
        drawing.stack(xt, track_y[net], 1, 2)
        used.setdefault(net, []).append(xt)

    # ring to VSS or VDD
    for xr in (left - 0.4,):
        drawing.stack(xr, bottom - thick / 2, 0, 1)
        drawing.box("metal2", xr - 0.2, track_y[bulk] - 0.2, xr + 0.2, bottom - thick / 2 + 0.2)
        drawing.stack(xr, track_y[bulk], 1, 2)
        used.setdefault(bulk, []).append(xr)

    for net, xd, yd in drops:
        drawing.box("metal4", xd - 0.2, track_y[net] - 0.2, xd + 0.2, yd + 0.2)
        drawing.stack(xd, track_y[net], 2, 3)
        used.setdefault(net, []).append(xd)

    # CAPACITOR
    cap = drawing.pcell("cmim", w="26u", l="26u")
    cap_x, cap_y = x + 2.0, device_top - 28.0
    drawing.place(cap, cap_x, cap_y)
    top_x = cap_x + 8.0
    drawing.box("topmetal1", top_x - 1.0, cap_y + 20.0, top_x + 1.0, cap_y + 30.0)
    drawing.stack(top_x, cap_y + 29.0, 4, 5)
    drawing.stack(top_x, cap_y + 29.0, 3, 4)
    drawing.box("metal4", top_x - 0.3, cap_y + 28.7, top_x + 0.3, track_y["IB"] + 0.2)
    drawing.stack(top_x, track_y["IB"], 2, 3)
    used.setdefault("IB", []).append(top_x)
    plate_x = cap_x + 20.0
    drawing.box("metal5", plate_x - 1.0, cap_y + 20.0, plate_x + 1.0, cap_y + 29.5)
    drawing.stack(plate_x, cap_y + 29.0, 3, 4)
    rail = spec["cap_bottom"]
    drawing.box("metal4", plate_x - 0.3, cap_y + 28.7, plate_x + 0.3, track_y[rail] + 0.2)
    drawing.stack(plate_x, track_y[rail], 2, 3)
    used.setdefault(rail, []).append(plate_x)

    # TRACKS
    for net, xs in used.items():
        y = track_y[net]
        drawing.box("metal3", min(xs) - 0.3, y - 0.15, max(xs) + 0.3, y + 0.15)
        if net in PORTS:
            drawing.label("metal3", net, min(xs) - 0.1, y)

    drawing.write(path)


if __name__ == "__main__":
    os.makedirs("build/layout", exist_ok=True)
    for polarity in sys.argv[1:] or ["n", "p"]:
        draw_splitter(polarity, f"build/layout/splitter_{polarity}.gds")
