import os
import sys

kit = os.environ["PDK_ROOT"] + "/ihp-sg13g2/libs.tech/klayout"
sys.path.insert(0, kit + "/python")
sys.path.insert(0, kit + "/python/pycell4klayout-api/source/python")
import klayout.db as db  # noqa: E402
import sg13g2_pycell_lib  # noqa: E402,F401  registers the SG13_dev library

# LAYERS
DRAWING = {
    "activ": (1, 0), "thickgateox": (44, 0), "gatpoly": (5, 0), "cont": (6, 0),
    "nwell": (31, 0), "nbulay": (32, 0), "psd": (14, 0), "extblock": (111, 0),
    "metal1": (8, 0), "via1": (19, 0), "metal2": (10, 0), "via2": (29, 0),
    "metal3": (30, 0), "via3": (49, 0), "metal4": (50, 0), "via4": (66, 0),
    "metal5": (67, 0), "topvia1": (125, 0), "topmetal1": (126, 0),
}
TEXT = {"metal1": (8, 25), "metal2": (10, 25), "metal3": (30, 25), "metal4": (50, 25),
        "metal5": (67, 25), "topmetal1": (126, 25)}
METALS = ["metal1", "metal2", "metal3", "metal4", "metal5", "topmetal1"]
VIAS = ["via1", "via2", "via3", "via4", "topvia1"]

# MOS GEOMETRY OF THE KIT'S CELLS (um)
# Source and drain Metal1 strips are 0.16 wide at 0.07 from each diffusion end,
# and finger k's strip lies at k * (l + 0.38) from the first.
CONTACT_GAP = 0.38
STRIP = 0.16


def dbu(value):
    return int(round(value * 1000))


class Drawing:
    def __init__(self, name):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.top = self.layout.create_cell(name)
        self.layers = {key: self.layout.layer(*spec) for key, spec in DRAWING.items()}
        self.texts = {key: self.layout.layer(*spec) for key, spec in TEXT.items()}
        self.pcells = {}

    def pcell(self, name, **params):
        key = (name, tuple(sorted(params.items())))
        if key not in self.pcells:
            self.pcells[key] = self.layout.create_cell(name, "SG13_dev", params)
        return self.pcells[key]

    def place(self, cell, x, y, into=None, mirror=False):
        trans = db.Trans(db.Trans.M90 if mirror else db.Trans.R0, dbu(x), dbu(y))
        (into or self.top).insert(db.CellInstArray(cell.cell_index(), trans))

    def box(self, layer, x1, y1, x2, y2, into=None):
        shape = db.Box(dbu(min(x1, x2)), dbu(min(y1, y2)), dbu(max(x1, x2)), dbu(max(y1, y2)))
        (into or self.top).shapes(self.layers[layer]).insert(shape)

    def square(self, layer, x, y, size, into=None):
        self.box(layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2, into)

    def label(self, layer, text, x, y):
        self.top.shapes(self.texts[layer]).insert(db.Text(text, db.Trans(dbu(x), dbu(y))))

    def stack(self, x, y, low, high, into=None, pair=False):
        """Vias and landing pads from metal index low up to high at one point."""
        for level in range(low, high):
            if pair:
                for offset in (-0.205, 0.205):
                    self.square(VIAS[level], x, y + offset, 0.19, into)
                for metal in (level, level + 1):
                    half = 0.155 if metal == 0 else 0.195
                    self.box(METALS[metal], x - half, y - 0.4, x + half, y + 0.4, into)
                continue
            if VIAS[level] == "topvia1":
                self.square("topvia1", x, y, 0.42, into)
                self.square("metal5", x, y, 0.62, into)
                self.square("topmetal1", x, y, 1.64, into)
                continue
            self.square(VIAS[level], x, y, 0.19, into)
            for metal in (level, level + 1):
                self.square(METALS[metal], x, y, 0.31 if metal == 0 else 0.39, into)

    # DEVICES
    def mos(self, kind, w, l, x, y, ng=1, gate_side="below", into=None):
        """Returns the source and drain strips' x, left to right, and the gate strap."""
        finger = w / ng
        cell = self.pcell("pmosHV" if kind == "p" else "nmosHV",
                          w=f"{w:g}u", l=f"{l:g}u", ng=ng)
        self.place(cell, x, y, into)
        pitch = l + CONTACT_GAP
        strips = [x + 0.15 + k * pitch for k in range(ng + 1)]
        if gate_side == "below":
            poly = (y - 0.6, y - 0.18)
            strap = y - 0.42
        else:
            poly = (y + finger + 0.18, y + finger + 0.6)
            strap = y + finger + 0.42
        for k in range(ng):
            gx = x + 0.34 + k * pitch
            self.box("gatpoly", gx, poly[0], gx + l, poly[1], into)
            centre = gx + l / 2
            self.box("cont", centre - 0.08, strap - 0.08, centre + 0.08, strap + 0.08, into)
        first = x + 0.34 + l / 2
        last = x + 0.34 + (ng - 1) * pitch + l / 2
        self.box("metal1", min(first - 0.15, last - 0.15), strap - 0.15,
                 max(first + 0.15, last + 0.15), strap + 0.15, into)
        return {"strips": strips, "gate_y": strap, "gate_x": (first, last),
                "top": y + finger, "bottom": y}

    def gate_tab(self, device, left, right, mirrored):
        """Extends a gate strap past the device's outer end; returns the via point."""
        first, last = device["gate_x"]
        strap = device["gate_y"]
        if mirrored:
            via = right + 0.5
            self.box("metal1", last - 0.15, strap - 0.15, via + 0.155, strap + 0.15)
        else:
            via = left - 0.5
            self.box("metal1", via - 0.155, strap - 0.15, first + 0.15, strap + 0.15)
        return via, strap

    def tie(self, kind, x1, y1, x2, y2, into=None):
        cell = self.pcell("ptap1" if kind == "p" else "ntap1",
                          w=f"{x2 - x1:.2f}u", l=f"{y2 - y1:.2f}u")
        self.place(cell, x1, y1, into)
        metal = cell.dbbox_per_layer(self.layers["metal1"])
        return metal.left + x1, metal.bottom + y1, metal.right + x1, metal.top + y1

    def ring(self, kind, left, bottom, right, top, nwell=None):
        """Tie bars around a box, bridged on Metal1; returns each bar's Metal1 box."""
        thick = 0.78 if kind == "p" else 1.0
        # Bars keep a gap, since abutted taps put their contacts too close.
        gap = 0.6
        bars = {
            "bottom": self.tie(kind, left - thick, bottom - thick, right + thick, bottom),
            "top": self.tie(kind, left - thick, top, right + thick, top + thick),
            "left": self.tie(kind, left - thick, bottom + gap, left, top - gap),
            "right": self.tie(kind, right, bottom + gap, right + thick, top - gap),
        }
        for side in ("left", "right"):
            x1, y1, x2, y2 = bars[side]
            self.box("metal1", x1, bars["bottom"][1], x2, y1 + 0.5)
            self.box("metal1", x1, y2 - 0.5, x2, bars["top"][3])
        if kind == "n":
            for x in (left - thick, right):
                self.box("nbulay", x - 0.24, bottom - thick - 0.24, x + thick + 0.24, top + thick + 0.24)
            if nwell is not None:
                self.box("nwell", left - thick - nwell, bottom - thick - nwell,
                         right + thick + nwell, top + thick + nwell)
        return bars

    def drop(self, x, y, track):
        """A terminal below its Metal3 track rises on Metal2, one above drops on Metal4."""
        if y <= track:
            self.stack(x, y, 0, 1)
            self.box("metal2", x - 0.1, y, x + 0.1, track)
            self.stack(x, track, 1, 2)
        else:
            self.stack(x, y, 0, 3)
            self.box("metal4", x - 0.1, track, x + 0.1, y)
            self.stack(x, track, 2, 3)

    def write(self, path):
        os.makedirs(os.path.dirname(path) or ".", exist_ok=True)
        self.layout.write(path)
