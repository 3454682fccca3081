# ============================================================================
# drawing.py   shared drawing helpers for the pirsh cells
# ============================================================================

import os
import sys

KLAYOUT = os.environ["PDK_ROOT"] + "/ihp-sg13g2/libs.tech/klayout/python"
sys.path.insert(0, KLAYOUT)
sys.path.insert(0, KLAYOUT + "/pycell4klayout-api/source/python")

import klayout.db as db          # noqa: E402
import sg13g2_pycell_lib         # noqa: E402,F401  (registers SG13_dev)

LAYERS = {
    "activ": (1, 0), "poly": (5, 0), "cont": (6, 0), "nsd": (7, 0), "psd": (14, 0),
    "nwell": (31, 0), "tgo": (44, 0),
    "m1": (8, 0), "via1": (19, 0), "m2": (10, 0), "via2": (29, 0), "m3": (30, 0),
    "via3": (49, 0), "m4": (50, 0), "via4": (66, 0), "m5": (67, 0),
    "topvia1": (125, 0), "topm1": (126, 0), "boundary": (189, 4),
}
PIN = {"m1": (8, 2), "m2": (10, 2), "m3": (30, 2), "m4": (50, 2), "m5": (67, 2), "topm1": (126, 2)}
TEXT = {"m1": (8, 25), "m2": (10, 25), "m3": (30, 25), "m4": (50, 25), "m5": (67, 25), "topm1": (126, 25)}
STACK = {"poly": "GatPoly", "m1": "Metal1", "m2": "Metal2", "m3": "Metal3", "m4": "Metal4",
         "m5": "Metal5", "topm1": "TopMetal1"}


def um(value):
    """um to database units on the 5 nm grid."""
    return int(round(value * 200)) * 5


class Drawing:
    """A layout with the kit's PCells and a few drawing helpers."""

    def __init__(self):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.layout.technology_name = "sg13g2"
        self.cells = {}

    def layer(self, name):
        return self.layout.layer(*LAYERS[name])

    def box(self, cell, layer, x1, y1, x2, y2):
        cell.shapes(self.layer(layer)).insert(
            db.Box(um(min(x1, x2)), um(min(y1, y2)), um(max(x1, x2)), um(max(y1, y2))))

    def pcell(self, name, **params):
        key = (name, tuple(sorted(params.items())))
        if key not in self.cells:
            self.cells[key] = self.layout.create_cell(name, "SG13_dev", params)
        return self.cells[key]

    def place(self, parent, child, x, y, mirror_x=False, rotate=0):
        trans = db.Trans(rotate // 90, mirror_x, um(x), um(y))
        parent.insert(db.CellInstArray(child.cell_index(), trans))

    def via(self, parent, x, y, bottom, top, columns=1, rows=1):
        """A via stack centred at (x, y) from layer bottom to layer top."""
        cell = self.pcell("via_stack", b_layer=STACK[bottom], t_layer=STACK[top],
                          vn_columns=columns, vn_rows=rows)
        self.place(parent, cell, x, y)

        # a single via's inner landings are under the minimum metal area (Mn.d)
        if columns == 1 and rows == 1:
            order = list(STACK)
            for layer in order[order.index(bottom) + 1:order.index(top)]:
                if layer in ("m2", "m4"):
                    self.box(parent, layer, x - 0.25, y - 0.15, x + 0.25, y + 0.15)
                elif layer == "m3":
                    self.box(parent, layer, x - 0.15, y - 0.25, x + 0.15, y + 0.25)

    def hwire(self, cell, layer, y, x1, x2, width=0.3):
        """A horizontal wire whose ends cover a via centred on them."""
        half = width / 2
        self.box(cell, layer, min(x1, x2) - half, y - half, max(x1, x2) + half, y + half)

    def vwire(self, cell, layer, x, y1, y2, width=0.3):
        """A vertical wire whose ends cover a via centred on them."""
        half = width / 2
        self.box(cell, layer, x - half, min(y1, y2) - half, x + half, max(y1, y2) + half)

    def strap(self, cell, x, y1, y2):
        """A vertical Metal1 stripe extension of minimum width."""
        self.vwire(cell, "m1", x, y1, y2, width=0.16)

    def riser(self, cell, x, y, top):
        """A Metal3 track from a via at (x, y) up to the edge at top."""
        self.box(cell, "m3", x - 0.15, y - 0.15, x + 0.15, top)

    def link(self, cell, y, stripes, track=None):
        """Vias on the stripes and a Metal2 line at y, on to a Metal3 track."""
        for x in stripes:
            self.via(cell, x, y, "m1", "m2")
        ends = list(stripes) + ([track] if track is not None else [])
        self.hwire(cell, "m2", y, min(ends), max(ends))
        if track is not None:
            self.via(cell, track, y, "m2", "m3")

    def diode(self, cell, mos, x):
        """The stripe at x tied to the gate landing of its own device."""
        y = mos.gate[1]
        edge = mos.y if y < mos.y else mos.y + mos.finger
        self.strap(cell, x, edge, y)
        self.hwire(cell, "m1", y, x, mos.gate[0], width=0.16)

    def pin(self, cell, layer, name, x1, y1, x2, y2):
        """A port: metal, pin shape and label on the metal's own layers."""
        self.box(cell, layer, x1, y1, x2, y2)
        cell.shapes(self.layout.layer(*PIN[layer])).insert(
            db.Box(um(x1), um(y1), um(x2), um(y2)))
        cell.shapes(self.layout.layer(*TEXT[layer])).insert(
            db.Text(name, db.Trans(um((x1 + x2) / 2), um((y1 + y2) / 2))))


class Mos:
    """One multi-finger sg13_hv device from the kit's PCell.

    Terminal geometry, in the parent's um, after placing at (x, y):
    stripes[k] is the x centre of the k-th source or drain Metal1 stripe
    (even k: the first terminal, odd k: the second), running from y to
    y + finger. The poly straps, one for each (first finger, count) of
    groups and by default one across every finger, are drawn above the
    fingers (top=True) or below them, reach um further out than the nearest
    place; gates[g] is the (x, y) of the Metal1 landing of strap g, and gate
    the first of them.
    """

    SD = 0.38          # source or drain pitch share beside each gate

    def __init__(self, drawing, parent, kind, finger, length, fingers, x, y, top=True,
                 reach=0.0, groups=None):
        self.d = drawing
        self.kind = kind
        self.finger, self.length, self.fingers = finger, length, fingers
        self.x, self.y = x, y
        self.top = top
        name = "nmosHV" if kind == "n" else "pmosHV"
        cell = drawing.pcell(name, w=f"{finger * fingers:.3f}u", l=f"{length:.3f}u",
                             ng=str(fingers))
        drawing.place(parent, cell, x, y)
        self.pitch = length + self.SD
        self.stripes = [x + 0.15 + k * self.pitch for k in range(fingers + 1)]
        self.right = x + fingers * self.pitch + 0.30

        # gate straps, 0.1 um clear of the active edge
        if top:
            y1, y2 = y + finger + 0.10, y + finger + 0.60 + reach
            landing = y2 - 0.25
        else:
            y1, y2 = y - 0.60 - reach, y - 0.10
            landing = y1 + 0.25
        self.gates = []
        for first, count in groups or [(0, fingers)]:
            x1 = x + 0.34 + first * self.pitch
            x2 = x + 0.34 + (first + count - 1) * self.pitch + length
            drawing.box(parent, "poly", x1, y1, x2, y2)
            gate = ((x1 + x2) / 2, landing)
            columns = max(1, min(8, int((x2 - x1 - 0.3) / 0.36)))
            drawing.via(parent, gate[0], gate[1], "poly", "m1", columns=columns, rows=1)

            # a one-contact landing alone is under the Metal1 minimum area (M1.d)
            half = max(0.16, (0.26 + (columns - 1) * 0.34) / 2)
            drawing.box(parent, "m1", gate[0] - half, landing - 0.15,
                        gate[0] + half, landing + 0.15)
            self.gates.append(gate)
        self.gate = self.gates[0]
        self.gate_half = half



def block_pins(drawing, cell):
    """Metal3 pins of a block, {name: (x1, y1, x2, y2)} in um, then removed.

    The block's labels are dropped once read, so that the flat layout
    carries only the core's own port names.
    """
    pins, texts = {}, []
    pin_layer = drawing.layout.layer(*PIN["m3"])
    text_layer = drawing.layout.layer(*TEXT["m3"])
    for shape in cell.shapes(text_layer).each():
        if shape.is_text():
            texts.append((shape.text.string, shape.text.x / 1000, shape.text.y / 1000))
    boxes = [shape.box for shape in cell.shapes(pin_layer).each() if shape.is_box()]
    for name, x, y in texts:
        for box in boxes:
            if box.left <= x * 1000 <= box.right and box.bottom <= y * 1000 <= box.top:
                pins[name] = (box.left / 1000, box.bottom / 1000, box.right / 1000, box.top / 1000)
                break
        else:
            raise ValueError(f"{cell.name}: label {name} is on no pin shape")
    cell.shapes(pin_layer).clear()
    cell.shapes(text_layer).clear()
    return pins


def write(drawing, cell, path):
    """Writes the layout to path and prints the size of cell."""
    drawing.layout.write(path)
    box = cell.dbbox()
    print(f"{cell.name} {box.width():.2f} x {box.height():.2f} um written to {path}")
