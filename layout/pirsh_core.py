# ============================================================================
# pirsh_core.py   drawn pirsh_core from the kit's PCells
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


# ============================================================================
# pirsh_ota
# ============================================================================

# ----------------------------------------------------------------------------
# Floorplan (um, origin at the lower-left corner)
# ----------------------------------------------------------------------------
OTA_WIDTH    = 200.0
OTA_HEIGHT   = 150.0
OTA_CENTRE   = OTA_WIDTH / 2
OTA_GAP      = 0.6          # active gap between finger groups
OTA_SIDE_GAP = 1.5          # array to class-AB device

OTA_Y_CAP    = 0.5          # Metal5 bottom of the compensation caps
OTA_Y_PLATE  = 50.5         # plate vias above them
OTA_Y_SK     = 58.0         # active bottoms of the rows
OTA_Y_NC     = 69.0
OTA_Y_IN0    = 87.5
OTA_Y_IN1    = 100.3
OTA_Y_PC     = 115.7
OTA_Y_PL     = 132.1
OTA_Y_OUT    = 146.0        # output runs to the pins
OTA_Y_SHUNTP = 89.0         # Metal5 bottoms of the gate shunts
OTA_Y_SHUNTN = 58.0

# Metal3 columns of the p side, mirrored for the n side
OTA_X_OUT    = 10.0
OTA_X_GP     = 14.0
OTA_X_GN     = 16.5
OTA_X_PLATE  = 18.5         # supply landings of the gate shunts
OTA_X_SHUNT  = 20.0         # Metal5 left edge of the gate shunts
OTA_X_FOLD   = 40.0
OTA_X_CASC   = 44.0

# port, x centre and width, with vdd and vss at the ends
OTA_PORTS = [
    ("vdd",   3.0,   4.0),
    ("inp",   48.0,  1.0),
    ("inn",   54.5,  1.0),
    ("outp",  61.0,  2.0),
    ("outn",  67.5,  2.0),
    ("foldp", 74.0,  1.0),
    ("foldn", 80.5,  1.0),
    ("tail",  87.0,  1.0),
    ("phi1",  93.5,  1.0),
    ("phi1b", 100.0, 1.0),
    ("vbp",   106.5, 1.0),
    ("vbl",   113.0, 1.0),
    ("vbpc",  119.5, 1.0),
    ("vbnc",  126.0, 1.0),
    ("vbn",   132.5, 1.0),
    ("vabp",  139.0, 1.0),
    ("vabn",  145.5, 1.0),
    ("vss",   197.0, 4.0),
]
OTA_PIN_HEIGHT = 2.0


def ota_mirror(x):
    return OTA_WIDTH - x


def ota_span(fingers, length):
    """Active width of a multi-finger device."""
    return fingers * (length + Mos.SD) + 0.30


# ----------------------------------------------------------------------------
# Wiring helpers
# ----------------------------------------------------------------------------
class OtaColumns:
    """Metal3 verticals, drawn once every landing on them is known."""

    def __init__(self, drawing, cell):
        self.d, self.cell = drawing, cell
        self.columns = {}

    def add(self, name, x, width, top=None):
        self.columns[name] = [x, width, top, top]

    def x(self, name):
        return self.columns[name][0]

    def land(self, name, y, height=0.5):
        """Via2 from a Metal2 track at y onto the column."""
        column = self.columns[name]
        x, width = column[0], column[1]
        cols = max(1, min(6, int((width - 0.1) / 0.41)))
        rows = max(1, min(4, int((height - 0.1) / 0.41)))
        self.d.via(self.cell, x, y, "m2", "m3", columns=cols, rows=rows)
        self.reach(name, y)

    def reach(self, name, y):
        column = self.columns[name]
        column[2] = y if column[2] is None else min(column[2], y)
        column[3] = y if column[3] is None else max(column[3], y)

    def draw(self):
        for x, width, low, high in self.columns.values():
            if low is None:
                continue
            high = min(high + 0.4, OTA_HEIGHT)
            self.d.box(self.cell, "m3", x - width / 2, low - 0.4, x + width / 2, high)


class OtaBand:
    """Metal2 tracks across one device row, one y per track."""

    def __init__(self, drawing, cell, columns, tracks):
        self.d, self.cell, self.columns = drawing, cell, columns
        self.tracks = tracks
        self.spans = {}

    def y(self, track):
        return self.tracks[track][0]

    def reach(self, track, *xs):
        low, high = self.spans.get(track, (min(xs), max(xs)))
        self.spans[track] = (min(low, *xs), max(high, *xs))

    def tie(self, x, track):
        """Source or drain stripe at x onto its track."""
        y, height = self.tracks[track]
        rows = 1 if height < 1.0 else int((height - 0.1) / 0.41)
        self.d.via(self.cell, x, y, "m1", "m2", rows=rows)
        self.reach(track, x)

    def gate(self, pad, track):
        """Riser from a strap landing up or down to its gate track."""
        x, y = pad
        ytrack = self.tracks[track][0]
        self.d.box(self.cell, "m1", x - 0.13, min(y, ytrack) - 0.08, x + 0.13,
                   max(y, ytrack) + 0.08)
        self.d.via(self.cell, x, ytrack, "m1", "m2")
        self.reach(track, x)

    def land(self, track, column):
        x = self.columns.x(column)
        self.reach(track, x)
        self.columns.land(column, self.y(track), self.tracks[track][1])

    def draw(self):
        for track, (low, high) in self.spans.items():
            y, height = self.tracks[track]
            self.d.box(self.cell, "m2", low - 0.3, y - height / 2, high + 0.3, y + height / 2)


def ota_device(d, cell, band, kind, finger, length, x, y, nets, gate=None, top=True):
    """One device, nets listed per stripe (left to right), gate track or None."""
    mos = Mos(d, cell, kind, finger, length, len(nets) - 1, x, y, top)
    for stripe, net in zip(mos.stripes, nets):
        band.tie(stripe, net)
    if gate is None:
        ota_short(d, cell, mos, 0, len(nets) - 1, 0)
    else:
        band.gate(mos.gate, gate)
    return mos


def ota_short(d, cell, mos, first, last, strap):
    """Tie a dummy's gate landing to its stripes in Metal1."""
    y = mos.gates[strap][1]
    edge = mos.y + mos.finger if mos.top else mos.y
    d.box(cell, "m1", mos.stripes[first] - 0.08, y - 0.08, mos.stripes[last] + 0.08, y + 0.08)
    for k in range(first, last + 1):
        x = mos.stripes[k]
        d.box(cell, "m1", x - 0.08, min(y, edge), x + 0.08, max(y, edge))


def ota_tap(d, cell, kind, x1, x2, y, rail=False):
    """A 1 um tap strip with its active bottom at y, optionally under a rail."""
    name = "ntap1" if kind == "n" else "ptap1"
    d.place(cell, d.pcell(name, w=f"{x2 - x1:.3f}u", l="1.000u"), x1, y)
    if not rail:
        return
    count = int((x2 - x1 - 2.0) / 6.0) + 1
    pitch = (x2 - x1 - 2.0) / max(1, count - 1)
    for k in range(count):
        d.via(cell, x1 + 1.0 + k * pitch, y + 0.5, "m1", "m2", columns=3)


def ota_row(sequence, left):
    """x of each block in a sequence of widths, from left, GAP apart."""
    xs = []
    for width in sequence:
        xs.append(left)
        left += width + OTA_GAP
    return xs


def ota_alternate(fingers, even, odd):
    return [even if k % 2 == 0 else odd for k in range(fingers + 1)]


def ota_mirror_row(d, cell, band, kind, y, fingers, finger, length, supply, drains, gate):
    """One mirror pair in a single active, sources on supply and the drains
    alternating as drains[0] drains[1] drains[1] drains[0] .., with a dummy
    at each end. Returns the left edge of the row."""
    width = ota_span(fingers, length)
    x = OTA_CENTRE - width / 2
    nets = []
    for k in range(fingers + 1):
        if k % 2:
            nets.append(supply)
        else:
            nets.append(drains[0] if k % 4 == 0 else drains[1])
    ota_device(d, cell, band, kind, finger, length, x, y, nets, gate)

    dummy = ota_span(1, length)
    for xd in (x - OTA_GAP - dummy, x + width + OTA_GAP):
        ota_device(d, cell, band, kind, finger, length, xd, y, [supply, supply])
    return x - OTA_GAP - dummy


def ota_cascode_row(d, cell, band, kind, y, group, reset, supply, source, drain, gate):
    """Cascode fingers in groups A BB A | B AA B, with a dummy at each end and
    the reset switch on the centre line. reset is (finger, length, nets,
    gate) of the switch. Returns the left edge of the row."""
    groups = ["dummy", group, 2 * group, group, "reset", group, 2 * group, group, "dummy"]
    owners = [None, "p", "n", "p", None, "n", "p", "n", None]
    reset_finger, reset_length, reset_nets, reset_gate = reset
    widths = []
    for size in groups:
        if size == "dummy":
            widths.append(ota_span(1, 1.0))
        elif size == "reset":
            widths.append(ota_span(1, reset_length))
        else:
            widths.append(ota_span(size, 1.0))
    total = sum(widths) + OTA_GAP * (len(groups) - 1)
    left = OTA_CENTRE - total / 2
    for size, owner, x in zip(groups, owners, ota_row(widths, left)):
        if size == "dummy":
            ota_device(d, cell, band, kind, 10.0, 1.0, x, y, [supply, supply])
        elif size == "reset":
            ota_device(d, cell, band, kind, reset_finger, reset_length, x, y, reset_nets, reset_gate)
        else:
            nets = ota_alternate(size, source + owner, drain + owner)
            ota_device(d, cell, band, kind, 10.0, 1.0, x, y, nets, gate)
    return left


# ----------------------------------------------------------------------------
# PMOS loads, one interdigitated array
# ----------------------------------------------------------------------------
def draw_loads(d, cell, columns):
    y = OTA_Y_PL
    band = OtaBand(d, cell, columns, {
        "vdd":  (y + 1.0, 0.5),
        "pcp":  (y + 4.0, 0.5),
        "pcn":  (y + 7.0, 0.5),
        "vbl":  (y + 11.2, 0.5),
        "rail": (y - 1.4, 0.6),
    })

    # drains A BB AA .. AA B, so both halves share one centroid
    left = ota_mirror_row(d, cell, band, "p", y, 26, 10.0, 4.0, "vdd", ("pcp", "pcn"), "vbl")
    d.box(cell, "tgo", left - 0.62, y - 0.62, ota_mirror(left) + 0.62, y + 10.62)
    d.box(cell, "psd", left - 0.18, y - 0.40, ota_mirror(left) + 0.18, y + 10.40)
    ota_tap(d, cell, "n", 17.5, ota_mirror(17.5), y - 1.9, rail=True)

    for net in ("vdd", "rail"):
        band.reach(net, 1.0, OTA_WIDTH - 1.0)
        band.land(net, "vdd")
    band.reach("pcp", ota_mirror(OTA_X_CASC))
    band.reach("pcn", OTA_X_CASC)
    band.land("pcp", "pcp")
    band.land("pcn", "pcn")
    band.land("vbl", "vbl")
    band.draw()


# ----------------------------------------------------------------------------
# PMOS cascodes, class-AB PMOS, output PMOS and phi1b reset
# ----------------------------------------------------------------------------
def draw_cascodes(d, cell, columns):
    y = OTA_Y_PC
    band = OtaBand(d, cell, columns, {
        "gpp":   (y + 0.6, 0.5),
        "gpn":   (y + 1.6, 0.5),
        "gnp":   (y + 2.6, 0.5),
        "gnn":   (y + 2.6, 0.5),
        "outp":  (y + 4.6, 2.0),
        "outn":  (y + 4.6, 2.0),
        "vdd":   (y + 6.6, 0.5),
        "pcp":   (y + 7.6, 0.5),
        "pcn":   (y + 8.6, 0.5),
        "vbpc":  (y + 11.2, 0.5),
        "gpp.g": (y + 12.2, 0.5),
        "gpn.g": (y + 12.2, 0.5),
        "vabp":  (y + 13.2, 0.5),
        "phi1b": (y + 14.2, 0.5),
        "rail":  (y - 1.4, 0.6),
    })

    # groups of 12 fingers
    left = ota_cascode_row(d, cell, band, "p", y, 12, (4.0, 0.4, ["gpp", "gpn"], "phi1b"),
                           "vdd", "pc", "gp", "vbpc")

    # class-AB and output devices, n side mirrored
    xab = left - OTA_SIDE_GAP - ota_span(3, 0.5)
    xout = xab - OTA_GAP - ota_span(5, 0.5)
    ota_device(d, cell, band, "p", 10.0, 0.5, xab, y, ["gpp", "gnp", "gpp", "gnp"], "vabp")
    ota_device(d, cell, band, "p", 8.0, 0.5, xout, y, ota_alternate(5, "vdd", "outp"), "gpp.g")
    ota_device(d, cell, band, "p", 10.0, 0.5, ota_mirror(xab) - ota_span(3, 0.5), y,
           ["gnn", "gpn", "gnn", "gpn"], "vabp")
    ota_device(d, cell, band, "p", 8.0, 0.5, ota_mirror(xout) - ota_span(5, 0.5), y,
           ota_alternate(5, "vdd", "outn")[::-1], "gpn.g")

    # one implant over every group, since 0.24 um pSD gaps between groups fail pSD.b
    d.box(cell, "tgo", xout - 0.62, y - 0.62, ota_mirror(xout) + 0.62, y + 10.62)
    d.box(cell, "psd", xout - 0.18, y - 0.40, ota_mirror(xout) + 0.18, y + 10.40)
    ota_tap(d, cell, "n", 17.5, ota_mirror(17.5), y - 1.9, rail=True)
    d.box(cell, "nwell", 17.0, y - 2.14, ota_mirror(17.0), OTA_Y_PL + 10.62)

    for net in ("vdd", "rail"):
        band.reach(net, 1.0, OTA_WIDTH - 1.0)
        band.land(net, "vdd")
    band.reach("pcp", OTA_X_CASC, ota_mirror(OTA_X_CASC))
    band.reach("pcn", OTA_X_CASC, ota_mirror(OTA_X_CASC))
    for side in "pn":
        for net in ("gp", "gn", "pc"):
            band.land(net + side, net + side)
        band.land("out" + side, "out" + side + ".int")
        band.land("gp" + side + ".g", "gp" + side)
    for net in ("vbpc", "vabp", "phi1b"):
        band.land(net, net)
    band.draw()


# ----------------------------------------------------------------------------
# Input pair quad in its own well, tail on both sides
# ----------------------------------------------------------------------------
def draw_pair(d, cell, columns):
    fingers = 52
    width = ota_span(fingers, 0.5)
    x = OTA_CENTRE - width / 2
    quarter = ota_span(4, 1.0)
    xq = x - 4.0 - quarter
    ytap = OTA_Y_IN0 + 10.9

    # rows A B over B A, straps on the outer edges so the tap sits between
    for y, top, first, second in ((OTA_Y_IN1, True, "p", "n"), (OTA_Y_IN0, False, "n", "p")):
        offsets = {"vdd": 0.8, "tail": 2.8, "foldp": 5.0, "foldn": 7.2}
        tracks = {}
        for net, offset in offsets.items():
            tracks[net] = (y + (offset if top else 10.0 - offset), 0.5)
        for k, net in enumerate(("inp", "inn", "vbp")):
            tracks[net] = (y + 11.2 + k if top else y - 1.2 - k, 0.5)
        band = OtaBand(d, cell, columns, tracks)

        mos = Mos(d, cell, "p", 10.0, 0.5, fingers, x, y, top,
                  groups=[(0, 2), (2, 24), (26, 24), (50, 2)])
        for k, stripe in enumerate(mos.stripes):
            if k % 2 == 0 or k < 2 or k > 50:
                band.tie(stripe, "tail")
            else:
                band.tie(stripe, "fold" + (first if k < 26 else second))
        ota_short(d, cell, mos, 0, 2, 0)
        ota_short(d, cell, mos, 50, 52, 3)
        band.gate(mos.gates[1], "in" + first)
        band.gate(mos.gates[2], "in" + second)

        # even stripes down or up to the tap between the rows
        edge = y if top else y + 10.0
        for k in range(2, 51, 2):
            d.box(cell, "m1", mos.stripes[k] - 0.08, min(edge, ytap + 0.5),
                  mos.stripes[k] + 0.08, max(edge, ytap + 0.5))

        for xt in (xq, ota_mirror(xq) - quarter):
            tail = ota_device(d, cell, band, "p", 10.0, 1.0, xt, y, ota_alternate(4, "vdd", "tail"),
                          "vbp", top)
            d.box(cell, "m1", tail.stripes[2] - 0.08, min(edge, ytap + 0.5),
                  tail.stripes[2] + 0.08, max(edge, ytap + 0.5))

        d.box(cell, "tgo", xq - 0.62, y - 0.62, ota_mirror(xq) + 0.62, y + 10.62)

        band.reach("vdd", 1.0, OTA_WIDTH - 1.0)
        band.reach("foldp", 73.5, ota_mirror(73.5))
        band.reach("foldn", 73.5, ota_mirror(73.5))
        band.reach("inp", 47.5, ota_mirror(47.5))
        band.reach("inn", 47.5, ota_mirror(47.5))
        for net in tracks:
            band.land(net, net)
        band.draw()

    # wells and taps between the rows
    bottom, top_ = OTA_Y_IN0 - 0.62, OTA_Y_IN1 + 10.62
    ota_tap(d, cell, "n", x + 1.5, x + width - 1.5, ytap)
    d.box(cell, "nwell", x - 0.62, bottom, x + width + 0.62, top_)
    for xt in (xq, ota_mirror(xq) - quarter):
        ota_tap(d, cell, "n", xt, xt + quarter, ytap)
        d.box(cell, "nwell", xt - 0.62, bottom, xt + quarter + 0.62, top_)


# ----------------------------------------------------------------------------
# NMOS cascodes, class-AB NMOS, output NMOS and phi1 reset
# ----------------------------------------------------------------------------
def draw_folds(d, cell, columns):
    y = OTA_Y_NC
    band = OtaBand(d, cell, columns, {
        "gnp":   (y + 0.6, 0.5),
        "gnn":   (y + 1.6, 0.5),
        "gpp":   (y + 2.6, 0.5),
        "gpn":   (y + 2.6, 0.5),
        "outp":  (y + 4.6, 2.0),
        "outn":  (y + 4.6, 2.0),
        "foldp": (y + 6.6, 0.5),
        "foldn": (y + 7.6, 0.5),
        "vss":   (y + 8.6, 0.5),
        "vbnc":  (y + 11.2, 0.5),
        "gnp.g": (y + 12.2, 0.5),
        "gnn.g": (y + 12.2, 0.5),
        "vabn":  (y + 13.2, 0.5),
        "phi1":  (y + 14.2, 0.5),
        "rail":  (y - 1.3, 0.6),
    })

    # groups of 6 fingers
    left = ota_cascode_row(d, cell, band, "n", y, 6, (2.0, 0.45, ["gnp", "gnn"], "phi1"),
                           "vss", "fold", "gn", "vbnc")

    xab = left - OTA_SIDE_GAP - ota_span(2, 0.5)
    xout = xab - OTA_GAP - ota_span(2, 0.5)
    ota_device(d, cell, band, "n", 7.5, 0.5, xab, y, ["gnp", "gpp", "gnp"], "vabn")
    ota_device(d, cell, band, "n", 9.0, 0.5, xout, y, ["vss", "outp", "vss"], "gnp.g")
    ota_device(d, cell, band, "n", 7.5, 0.5, ota_mirror(xab) - ota_span(2, 0.5), y,
           ["gnn", "gpn", "gnn"], "vabn")
    ota_device(d, cell, band, "n", 9.0, 0.5, ota_mirror(xout) - ota_span(2, 0.5), y,
           ["vss", "outn", "vss"], "gnn.g")

    d.box(cell, "tgo", xout - 0.27, y - 0.52, ota_mirror(xout) + 0.27, y + 10.9)
    ota_tap(d, cell, "p", xout - 1.0, ota_mirror(xout - 1.0), y - 1.8, rail=True)

    for net in ("vss", "rail"):
        band.reach(net, 1.0, OTA_WIDTH - 1.0)
        band.land(net, "vss")
    band.reach("foldp", 73.5, ota_mirror(73.5))
    band.reach("foldn", 73.5, ota_mirror(73.5))
    for side in "pn":
        for net in ("gp", "gn", "fold"):
            band.land(net + side, net + side)
        band.land("out" + side, "out" + side + ".int")
        band.land("gn" + side + ".g", "gn" + side)
    for net in ("vbnc", "vabn", "phi1"):
        band.land(net, net)
    band.draw()


# ----------------------------------------------------------------------------
# Folding sinks, one interdigitated array
# ----------------------------------------------------------------------------
def draw_sinks(d, cell, columns):
    y = OTA_Y_SK
    band = OtaBand(d, cell, columns, {
        "vss":   (y + 0.75, 0.5),
        "foldp": (y + 3.0, 0.5),
        "foldn": (y + 5.25, 0.5),
        "vbn":   (y + 8.7, 0.5),
        "rail":  (y - 1.5, 0.6),
    })

    # drains A BB AA .. BB A, one common centroid
    left = ota_mirror_row(d, cell, band, "n", y, 24, 7.5, 4.0, "vss", ("foldp", "foldn"), "vbn")
    d.box(cell, "tgo", left - 0.27, y - 0.52, ota_mirror(left) + 0.27, y + 8.4)
    ota_tap(d, cell, "p", left - 0.5, ota_mirror(left - 0.5), y - 2.0, rail=True)

    for net in ("vss", "rail"):
        band.reach(net, 1.0, OTA_WIDTH - 1.0)
        band.land(net, "vss")
    for side in "pn":
        band.reach("fold" + side, OTA_X_FOLD, ota_mirror(OTA_X_FOLD))
        band.land("fold" + side, "fold" + side)
        band.land("fold" + side, "fold" + side + ".cap")
    band.land("vbn", "vbn")
    band.draw()


# ----------------------------------------------------------------------------
# Compensation caps and gate shunts
# ----------------------------------------------------------------------------
def draw_caps(d, cell, columns):
    cc = d.pcell("cmim", w="46.500u", l="46.500u")
    shunt = d.pcell("cmim", w="18.000u", l="18.000u")
    plate = 47.7
    lefts = [OTA_CENTRE - 2 * plate - 1.5, OTA_CENTRE - plate - 0.5, OTA_CENTRE + 0.5, OTA_CENTRE + plate + 1.5]
    for x in lefts:
        d.place(cell, cc, x + 0.6, OTA_Y_CAP + 0.6)
    top = OTA_Y_CAP + plate

    for side in "pn":
        flip = (lambda x: x) if side == "p" else ota_mirror

        # outputs on the top plates, bridged between the pair
        xo = flip(OTA_X_OUT)
        d.box(cell, "topm1", xo - 1.0, top - 1.2, xo + 1.0, OTA_Y_PLATE + 0.82)
        d.via(cell, xo, OTA_Y_PLATE, "m3", "topm1", columns=2, rows=2)
        columns.reach("out" + side + ".int", OTA_Y_PLATE)
        bridge = flip(OTA_CENTRE - plate - 0.5)
        d.box(cell, "topm1", bridge - 6.0, 20.0, bridge + 6.0, 28.0)

        # bottom plates, folding node outer, cascode source inner
        xf = flip(OTA_X_FOLD)
        d.box(cell, "m5", xf - 0.7, top - 0.4, xf + 0.7, OTA_Y_PLATE + 0.7)
        d.via(cell, xf, OTA_Y_PLATE, "m3", "m5", columns=2, rows=2)
        columns.reach("fold" + side + ".cap", OTA_Y_PLATE)
        xc = flip(OTA_X_CASC)
        xi = flip(OTA_CENTRE - plate - 0.5 + 1.4)
        d.box(cell, "m5", xi - 0.7, top - 0.4, xi + 0.7, OTA_Y_PLATE + 0.7)
        d.box(cell, "m5", min(xc, xi) - 0.7, OTA_Y_PLATE - 0.7, max(xc, xi) + 0.7, OTA_Y_PLATE + 0.7)
        d.via(cell, xc, OTA_Y_PLATE, "m3", "m5", columns=2, rows=2)
        columns.reach("pc" + side, OTA_Y_PLATE)

    # gate shunts, vdd or vss plate on a supply track
    size = 19.2
    for side in "pn":
        flip = (lambda x: x) if side == "p" else ota_mirror
        xs = OTA_X_SHUNT if side == "p" else ota_mirror(OTA_X_SHUNT) - size

        # gpp shunt: top plate vdd, bottom plate gpp
        yg = OTA_Y_SHUNTP
        d.place(cell, shunt, xs + 0.6, yg + 0.6)
        yv = OTA_Y_IN0 + 9.2
        d.via(cell, flip(OTA_X_PLATE), yv, "m2", "topm1", columns=2, rows=2)
        x1, x2 = sorted((flip(OTA_X_PLATE), flip(OTA_X_SHUNT + 1.6)))
        d.box(cell, "topm1", x1 - 0.82, yv - 0.82, x2 + 0.82, yv + 0.82)
        yb = yg + 3.0
        x1, x2 = sorted((flip(OTA_X_GP), flip(OTA_X_SHUNT + 0.2)))
        d.box(cell, "m5", x1 - 0.35, yb - 0.5, x2 + 0.35, yb + 0.5)
        d.via(cell, flip(OTA_X_GP), yb, "m3", "m5", columns=2, rows=2)
        columns.reach("gp" + side, yb)

        # gnp shunt: top plate gnp, bottom plate vss
        yn = OTA_Y_SHUNTN
        d.place(cell, shunt, xs + 0.6, yn + 0.6)
        yt = yn + 4.0
        x1, x2 = sorted((flip(OTA_X_GN), flip(OTA_X_SHUNT + 1.6)))
        d.box(cell, "topm1", x1 - 0.82, yt - 0.82, x2 + 0.82, yt + 0.82)
        d.via(cell, flip(OTA_X_GN), yt, "m3", "topm1", columns=2, rows=2)
        columns.reach("gn" + side, yt)
        ys = OTA_Y_NC - 1.3
        x1, x2 = sorted((flip(OTA_X_PLATE), flip(OTA_X_SHUNT + 0.2)))
        d.box(cell, "m5", x1 - 0.35, ys - 0.5, x2 + 0.35, ys + 0.5)
        d.via(cell, flip(OTA_X_PLATE), ys, "m2", "m5", columns=2, rows=2)


# ----------------------------------------------------------------------------
# Block
# ----------------------------------------------------------------------------
def draw_ota(drawing):
    d = drawing
    cell = d.layout.create_cell("pirsh_ota")
    columns = OtaColumns(d, cell)

    for name, x, width in OTA_PORTS:
        columns.add(name, x, width, OTA_HEIGHT)
    for side in "pn":
        flip = (lambda x: x) if side == "p" else ota_mirror
        columns.add("out" + side + ".int", flip(OTA_X_OUT), 2.0)
        columns.add("gp" + side, flip(OTA_X_GP), 1.0)
        columns.add("gn" + side, flip(OTA_X_GN), 1.0)
        columns.add("fold" + side + ".cap", flip(OTA_X_FOLD), 1.0)
        columns.add("pc" + side, flip(OTA_X_CASC), 1.0)

    draw_loads(d, cell, columns)
    draw_cascodes(d, cell, columns)
    draw_pair(d, cell, columns)
    draw_folds(d, cell, columns)
    draw_sinks(d, cell, columns)
    draw_caps(d, cell, columns)

    # outputs run from the side columns to their pins
    for side in "pn":
        inner = "out" + side + ".int"
        x1, x2 = sorted((columns.x(inner), columns.x("out" + side)))
        d.box(cell, "m2", x1 - 1.0, OTA_Y_OUT - 1.0, x2 + 1.0, OTA_Y_OUT + 1.0)
        columns.land(inner, OTA_Y_OUT, 2.0)
        columns.land("out" + side, OTA_Y_OUT, 2.0)

    columns.draw()
    d.box(cell, "boundary", 0.0, 0.0, OTA_WIDTH, OTA_HEIGHT)
    for name, x, width in OTA_PORTS:
        d.pin(cell, "m3", name, x - width / 2, OTA_HEIGHT - OTA_PIN_HEIGHT, x + width / 2, OTA_HEIGHT)
    return cell


# ============================================================================
# pirsh_trim
# ============================================================================

# ----------------------------------------------------------------------------
# Floor plan (um, origin at the lower-left corner of the block)
# ----------------------------------------------------------------------------
TRIM_WIDTH      = 47.35

# unit array, 3 x 32 units inside a ring of dummies
UNIT_X          = 2.0           # left edge of column 0
UNIT_Y          = 2.3           # bottom edge of row 0
UNIT_PITCH      = 1.3
UNIT_ROW        = 15.7
UNIT_COLUMNS    = 34
UNIT_ROWS       = 5
UNIT_GATE_Y     = 2.4           # gate contact, from the bottom of a row
TRACK_Y         = (3.0, 4.6, 6.2, 7.8, 9.4)
ARRAY_RIGHT     = UNIT_X + (UNIT_COLUMNS - 1) * UNIT_PITCH
ARRAY_TOP_TAP   = UNIT_Y + UNIT_ROWS * UNIT_ROW - 2.0

# vertical Metal3 lines
VDD_X           = 0.5
UREF_X          = 2.8
FOLDP_X         = 4.4
FOLDN_X         = 5.9
VBP_X           = 13.34
IREF_X          = 15.9
DLOW_X          = 19.9
DHIGH_X         = 20.9
VSS_X           = 46.7

# switch and inverter bands
SWITCH_X        = 14.4
SWITCH_Y        = ARRAY_TOP_TAP + 2.3
SWITCH_WIDTH    = (8.0, 4.0, 2.0, 1.0, 1.0, 1.0)        # bit 5 first
SWITCH_FINGERS  = (2, 1, 1, 1, 1, 1)
SWITCH_LENGTH   = 0.4
FOLDP_Y         = SWITCH_Y + 4.9
FOLDN_Y         = SWITCH_Y + 5.7
INVERTER_P_Y    = SWITCH_Y + 6.8
INVERTER_N_Y    = INVERTER_P_Y + 3.4
TIE_A_Y         = INVERTER_N_Y + 1.35

# mirror rows
MIRROR_X        = 2.4
OUTPUT_Y        = INVERTER_N_Y + 3.1
MIRROR_Y        = OUTPUT_Y + 3.6
TIE_B_Y         = MIRROR_Y + 2.9

# replica row, one NWell per body net: gtop, vdd, rtail
REPLICA_Y       = MIRROR_Y + 4.9
REPLICA_TAP_Y   = REPLICA_Y + 8.95
TOP_GATE_X      = 2.3           # XMg2
TOP_MIRROR_X    = 8.4           # XMg1
TAIL_X          = 12.5          # XMrt
PAIR_LOW_X      = 18.3          # XMrl
PAIR_HIGH_X     = 21.36         # XMrh
WELLS           = ((1.4, 5.3, 1.7, 4.5),                # NWell and tap x spans
                   (7.5, 15.2, 8.3, 14.4),
                   (17.4, 24.1, 18.2, 23.8))
RESISTOR_X      = 25.2          # XRoff, a straight bar

TRIM_HEIGHT     = REPLICA_Y + 10.6

TRIM_PORTS = ("vdd", "vss", "foldp", "foldn", "vbp", "iref",
         "trim5", "trim4", "trim3", "trim2", "trim1", "trim0")


# ----------------------------------------------------------------------------
# Common-centroid plan
# ----------------------------------------------------------------------------
def trim_spread(counts, places):
    """Interleave groups over places, each as evenly as its count allows."""
    total = sum(count for _, count in counts)
    used = {name: 0 for name, _ in counts}
    order = []
    for place in range(places):
        name = max(counts, key=lambda item: item[1] * (place + 1) / total - used[item[0]])[0]
        used[name] += 1
        order.append(name)
    return order


def trim_unit_plan():
    """Net of the drain of every core unit, keyed by (row, column).

    The outer core rows are point images of each other and the middle row
    is symmetric about its centre, so every group but the single LSB unit
    has its centroid at the centre of the array.
    """
    plan = {}
    outer = trim_spread([("uref", 10), ("src5", 10), ("src4", 6), ("src3", 4), ("src2", 2)], 32)
    for column, group in enumerate(outer):
        plan[(0, column)] = group
        plan[(2, 31 - column)] = group
    middle = trim_spread([("uref", 6), ("src5", 6), ("src4", 2)], 14) + ["src1", "src0"]
    for column, group in enumerate(middle):
        plan[(1, column)] = group
        plan[(1, 31 - column)] = group
    plan[(1, 16)] = "spare"
    return plan


def trim_row_groups(core):
    if core == 1:
        return ("uref", "src5", "src4", "src1", "src0")
    return ("uref", "src5", "src4", "src3", "src2")


def trim_track(core, group):
    return TRACK_Y[trim_row_groups(core).index(group)]


# ----------------------------------------------------------------------------
# Drawing helpers
# ----------------------------------------------------------------------------
def trim_wire(drawing, cell, layer, x1, y1, x2, y2, width):
    """A straight wire of the given width, ends included."""
    half = width / 2
    drawing.box(cell, layer, min(x1, x2) - half, min(y1, y2) - half,
                max(x1, x2) + half, max(y1, y2) + half)


def trim_stack(drawing, cell, x, y, landing=False, flat=False):
    """Metal1 to Metal3.

    The stack's own Metal2, and Metal1 on a one-contact gate landing, are
    below the minimum area, so they are padded here.
    """
    drawing.via(cell, x, y, "m1", "m3")
    if flat:
        drawing.box(cell, "m2", x - 0.3, y - 0.13, x + 0.3, y + 0.13)
    else:
        drawing.box(cell, "m2", x - 0.15, y - 0.25, x + 0.15, y + 0.25)
    if landing:
        drawing.box(cell, "m1", x - 0.17, y - 0.15, x + 0.17, y + 0.15)


# ----------------------------------------------------------------------------
# Unit array
# ----------------------------------------------------------------------------
def trim_array(drawing, cell):
    unit = drawing.pcell("pmosHV", w="0.5u", l="12u", ng="1")
    plan = trim_unit_plan()

    # vdd taps and side bars
    tap = drawing.pcell("ntap1", w=f"{ARRAY_RIGHT + 2.15 - UNIT_X + 1.6:.3f}u", l="1u")
    for row in range(UNIT_ROWS + 1):
        drawing.place(cell, tap, UNIT_X - 1.6, UNIT_Y + row * UNIT_ROW - 2.0)
    drawing.box(cell, "m1", UNIT_X - 1.4, UNIT_Y - 1.95, UNIT_X - 0.8, ARRAY_TOP_TAP + 0.95)
    drawing.box(cell, "m1", ARRAY_RIGHT + 1.35, UNIT_Y - 1.95, ARRAY_RIGHT + 1.95, ARRAY_TOP_TAP + 0.95)
    trim_stack(drawing, cell, VDD_X + 0.25, ARRAY_TOP_TAP + 0.5)

    # units, channels vertical
    for row in range(UNIT_ROWS):
        y = UNIT_Y + row * UNIT_ROW
        drawing.box(cell, "tgo", UNIT_X - 0.62, y - 0.62, ARRAY_RIGHT + 1.12, y + 13.3)
        for column in range(UNIT_COLUMNS):
            x = UNIT_X + column * UNIT_PITCH
            group = plan.get((row - 1, column - 1), "dummy")
            drawing.place(cell, unit, x + 0.5, y, rotate=90)
            drawing.via(cell, x + 0.76, y + UNIT_GATE_Y, "poly", "m1")
            drawing.box(cell, "m1", x + 0.17, y - 1.1, x + 0.33, y + 0.2)

            # Dummies tie gate, source and drain to vdd, so that LVS drops them.
            if group in ("dummy", "spare"):
                drawing.box(cell, "m1", x + 0.70, y - 1.1, x + 0.86, y + UNIT_GATE_Y + 0.08)
                drawing.box(cell, "m1", x + 0.17, y + 12.45, x + 0.33, y + UNIT_ROW - 1.1)
                continue

            track = y + trim_track(row - 1, group)
            drawing.box(cell, "m1", x + 0.68, y + UNIT_GATE_Y, x + 0.84, y + TRACK_Y[0])
            drawing.via(cell, x + 0.76, y + TRACK_Y[0], "m1", "m2")
            drawing.box(cell, "m1", x + 0.17, track - 0.1, x + 0.33, y + 12.6)
            drawing.via(cell, x + 0.25, track, "m1", "m2")

    # row tracks
    lines = trim_source_lines()
    lines["uref"] = UREF_X
    for core in range(3):
        y = UNIT_Y + (core + 1) * UNIT_ROW
        for group in trim_row_groups(core):
            track = y + trim_track(core, group)
            trim_wire(drawing, cell, "m2", UNIT_X - 0.2, track, ARRAY_RIGHT + 1.0, track, 0.3)
            drawing.via(cell, lines[group], track, "m2", "m3")

    # lines up to the switches and to XMdo
    for group, x in lines.items():
        core = 1 if group in ("src1", "src0") else 0
        low = UNIT_Y + (core + 1) * UNIT_ROW + trim_track(core, group)
        high = OUTPUT_Y + 1.0 if group == "uref" else trim_source_y(int(group[-1]))
        trim_wire(drawing, cell, "m3", x, low, x, high, 0.3)


# ----------------------------------------------------------------------------
# Steering switches
# ----------------------------------------------------------------------------
def trim_switch_places():
    """x of XMsp, x of XMsn and device width, bit 5 first."""
    places = []
    x = SWITCH_X
    for fingers in SWITCH_FINGERS:
        width = fingers * (SWITCH_LENGTH + Mos.SD) + 0.30
        places.append((x, x + width + 1.2, width))
        x += 2 * width + 1.2 + 1.5
    return places


def trim_source_lines():
    places = trim_switch_places()
    return {f"src{5 - index}": (select_x + width + control_x) / 2
            for index, (select_x, control_x, width) in enumerate(places)}


def trim_source_y(bit):
    return SWITCH_Y + SWITCH_WIDTH[5 - bit] / SWITCH_FINGERS[5 - bit] / 2


def trim_switches(drawing, cell):
    places = trim_switch_places()
    fold_end = 0.0
    for index, (select_x, control_x, width) in enumerate(places):
        fingers = SWITCH_FINGERS[index]
        finger = SWITCH_WIDTH[index] / fingers
        select = Mos(drawing, cell, "p", finger, SWITCH_LENGTH, fingers, select_x, SWITCH_Y, top=False)
        control = Mos(drawing, cell, "p", finger, SWITCH_LENGTH, fingers, control_x, SWITCH_Y, top=False)

        # shared source
        if fingers == 1:
            sources = (select.stripes[1], control.stripes[0])
            folds = ((select.stripes[0], FOLDP_Y), (control.stripes[1], FOLDN_Y))
        else:
            sources = (select.stripes[1], control.stripes[1])
            folds = tuple((device.stripes[k], bus) for device, bus
                          in ((select, FOLDP_Y), (control, FOLDN_Y)) for k in (0, 2))
        y = trim_source_y(5 - index)
        for x in sources:
            drawing.via(cell, x, y, "m1", "m2")
        trim_wire(drawing, cell, "m2", sources[0], y, sources[1], y, 0.3)
        drawing.via(cell, (select_x + width + control_x) / 2, y, "m2", "m3")

        # drains to the fold buses
        for x, bus in folds:
            drawing.box(cell, "m1", x - 0.08, SWITCH_Y + finger - 0.1, x + 0.08, bus + 0.1)
            drawing.via(cell, x, bus, "m1", "m2")
            fold_end = max(fold_end, x + 0.15)

        # gates
        for device in (select, control):
            trim_stack(drawing, cell, device.gate[0], device.gate[1], landing=True)

    first, last = places[0][0], places[-1][1] + places[-1][2]
    drawing.box(cell, "tgo", first - 0.92, SWITCH_Y - 0.95, last + 0.92, SWITCH_Y + 4.7)

    # fold buses and lines, equal in length
    for bus, x in ((FOLDP_Y, FOLDP_X), (FOLDN_Y, FOLDN_X)):
        trim_wire(drawing, cell, "m2", FOLDP_X, bus, fold_end, bus, 0.3)
        drawing.via(cell, x, bus, "m2", "m3")
        trim_wire(drawing, cell, "m3", x, FOLDP_Y, x, TRIM_HEIGHT - 1.0, 0.4)


# ----------------------------------------------------------------------------
# Bit inverters
# ----------------------------------------------------------------------------
def trim_inverters(drawing, cell):
    places = trim_switch_places()
    rail = INVERTER_P_Y - 0.6
    jog = INVERTER_P_Y + 2.2
    last = 0.0
    for select_x, control_x, width in places:
        select = select_x + width / 2
        control = control_x + width / 2
        x = select - 0.93
        pull_up = Mos(drawing, cell, "p", 1.0, 0.4, 1, x, INVERTER_P_Y, top=True)
        pull_down = Mos(drawing, cell, "n", 0.5, 0.45, 1, x - 0.05, INVERTER_N_Y, top=False)
        last = x + 1.08

        # supplies
        drawing.box(cell, "m1", x + 0.07, rail - 0.15, x + 0.23, INVERTER_P_Y + 0.2)
        drawing.box(cell, "m1", x + 0.02, INVERTER_N_Y + 0.3, x + 0.18, TIE_A_Y + 0.6)

        # output down to the XMsp gate
        trim_stack(drawing, cell, select, INVERTER_P_Y + 0.5)
        trim_stack(drawing, cell, select, INVERTER_N_Y + 0.25)
        trim_wire(drawing, cell, "m3", select, SWITCH_Y - 0.35, select, INVERTER_N_Y + 0.25, 0.3)

        # input, shared with the XMsn gate
        drawing.box(cell, "m1", x + 0.45, pull_up.gate[1], x + 0.61, pull_down.gate[1])
        drawing.via(cell, x + 0.53, jog, "m1", "m2")
        trim_wire(drawing, cell, "m2", x + 0.53, jog, control, jog, 0.3)
        drawing.via(cell, control, jog, "m2", "m3")
        trim_wire(drawing, cell, "m3", control, SWITCH_Y - 0.35, control, TRIM_HEIGHT - 1.0, 0.3)

    trim_wire(drawing, cell, "m1", VDD_X - 0.35, rail, last, rail, 0.3)
    trim_stack(drawing, cell, VDD_X, rail)
    first = places[0][0] - 0.93
    drawing.box(cell, "tgo", first - 0.75, INVERTER_P_Y - 0.62, last + 0.7, INVERTER_N_Y + 1.02)

    # vdd well, array to inverters
    drawing.box(cell, "nwell", UNIT_X - 1.9, UNIT_Y - 2.3, TRIM_WIDTH, INVERTER_P_Y + 1.9)


# ----------------------------------------------------------------------------
# Difference mirror
# ----------------------------------------------------------------------------
def trim_mirror(drawing, cell):

    # shared substrate ties
    tie = drawing.pcell("ptap1", w=f"{TRIM_WIDTH - 0.05 - UNIT_X:.3f}u", l="0.78u")
    for y in (TIE_A_Y, TIE_B_Y):
        drawing.place(cell, tie, UNIT_X, y)
        trim_stack(drawing, cell, VSS_X, y + 0.39)

    # XMdo, four 2u/8u fingers
    output = Mos(drawing, cell, "n", 2.0, 8.0, 4, MIRROR_X, OUTPUT_Y, top=True)
    for k in (0, 2, 4):
        x = output.stripes[k]
        drawing.box(cell, "m1", x - 0.08, TIE_A_Y + 0.5, x + 0.08, OUTPUT_Y + 0.2)
    for k in (1, 3):
        drawing.via(cell, output.stripes[k], OUTPUT_Y + 1.0, "m1", "m2")
    trim_wire(drawing, cell, "m2", UREF_X, OUTPUT_Y + 1.0, output.stripes[3], OUTPUT_Y + 1.0, 0.3)
    drawing.via(cell, UREF_X, OUTPUT_Y + 1.0, "m2", "m3")

    # XMdl, XMdm, XMdd
    low = Mos(drawing, cell, "n", 2.0, 8.0, 1, MIRROR_X, MIRROR_Y, top=False)
    copy = Mos(drawing, cell, "n", 2.0, 8.0, 1, MIRROR_X + 9.68, MIRROR_Y, top=False)
    high = Mos(drawing, cell, "n", 2.0, 8.0, 1, MIRROR_X + 19.36, MIRROR_Y, top=False)
    for device in (low, copy, high):
        x = device.stripes[0]
        drawing.box(cell, "m1", x - 0.08, MIRROR_Y + 1.8, x + 0.08, TIE_B_Y + 0.5)
    for device in (low, high):
        x = device.stripes[1]
        drawing.box(cell, "m1", device.gate[0], device.gate[1] - 0.08, x + 0.08, device.gate[1] + 0.08)
        drawing.box(cell, "m1", x - 0.08, device.gate[1] - 0.08, x + 0.08, MIRROR_Y + 0.2)
    drawing.box(cell, "poly", low.right - 0.34, MIRROR_Y - 0.6, copy.x + 0.34, MIRROR_Y - 0.1)

    # dhigh to the XMdo gate
    drawing.box(cell, "m1", output.gate[0], output.gate[1] - 0.08, high.gate[0] + 0.08, output.gate[1] + 0.08)
    drawing.box(cell, "m1", high.gate[0] - 0.08, output.gate[1] - 0.08, high.gate[0] + 0.08, high.gate[1])
    drawing.box(cell, "tgo", MIRROR_X - 0.82, OUTPUT_Y - 0.6, output.right + 0.6, MIRROR_Y + 2.6)

    # dlow and dhigh up to the replica
    drawing.via(cell, low.stripes[1], MIRROR_Y + 0.6, "m1", "m2")
    trim_wire(drawing, cell, "m2", low.stripes[1], MIRROR_Y + 0.6, DLOW_X, MIRROR_Y + 0.6, 0.3)
    drawing.via(cell, DLOW_X, MIRROR_Y + 0.6, "m2", "m3")
    for x in (copy.stripes[1], high.stripes[1]):
        drawing.via(cell, x, MIRROR_Y + 1.4, "m1", "m2")
    trim_wire(drawing, cell, "m2", copy.stripes[1], MIRROR_Y + 1.4, high.stripes[1], MIRROR_Y + 1.4, 0.3)
    drawing.via(cell, DHIGH_X, MIRROR_Y + 1.4, "m2", "m3")
    trim_wire(drawing, cell, "m3", DLOW_X, MIRROR_Y + 0.6, DLOW_X, REPLICA_Y + 2.6, 0.3)
    trim_wire(drawing, cell, "m3", DHIGH_X, MIRROR_Y + 1.4, DHIGH_X, REPLICA_Y + 1.8, 0.3)


# ----------------------------------------------------------------------------
# Replica bias
# ----------------------------------------------------------------------------
def trim_replica(drawing, cell):
    y = REPLICA_Y
    top_gate = Mos(drawing, cell, "p", 8.0, 0.5, 2, TOP_GATE_X, y, top=False)
    top_mirror = Mos(drawing, cell, "p", 5.0, 1.0, 2, TOP_MIRROR_X, y, top=False)
    tail = Mos(drawing, cell, "p", 4.5, 1.0, 1, TAIL_X, y, top=True)
    pair_low = Mos(drawing, cell, "p", 5.0, 0.5, 2, PAIR_LOW_X, y, top=False)
    pair_high = Mos(drawing, cell, "p", 5.0, 0.5, 2, PAIR_HIGH_X, y, top=False)

    # wells and taps
    # XMrt has a vdd body, so it sits in the vdd well next to the pair.
    for left, right, tap_left, tap_right in WELLS:
        drawing.box(cell, "nwell", left, y - 0.9, right, REPLICA_TAP_Y + 1.3)
        tap = drawing.pcell("ntap1", w=f"{tap_right - tap_left:.3f}u", l="1u")
        drawing.place(cell, tap, tap_left, REPLICA_TAP_Y)
    drawing.box(cell, "tgo", TOP_GATE_X - 0.92, y - 0.95, pair_high.right + 0.92, y + 8.65)

    # sources up to the well taps
    sources = ((top_gate, (0, 2)), (top_mirror, (0, 2)), (tail, (0,)),
               (pair_low, (0, 2)), (pair_high, (0, 2)))
    for device, stripes in sources:
        for k in stripes:
            x = device.stripes[k]
            drawing.box(cell, "m1", x - 0.08, y + device.finger - 0.1, x + 0.08, REPLICA_TAP_Y + 0.5)

    # diodes XMg2 and XMg1
    for device in (top_gate, top_mirror):
        x = device.stripes[1]
        drawing.box(cell, "m1", x - 0.08, device.gate[1], x + 0.08, y + 0.2)

    # gtop, rtail, dlow and dhigh
    runs = ((top_mirror.stripes[1], top_gate.stripes[2], y + 2.5),
            (tail.stripes[1], pair_low.stripes[0], y + 3.4),
            (pair_low.stripes[1], DLOW_X, y + 2.6),
            (pair_high.stripes[1], DHIGH_X, y + 1.8))
    for start, end, height in runs:
        drawing.via(cell, start, height, "m1", "m2")
        trim_wire(drawing, cell, "m2", start, height, end, height, 0.3)
    for start, end, height in runs[:2]:
        drawing.via(cell, end, height, "m1", "m2")
    drawing.via(cell, DLOW_X, y + 2.6, "m2", "m3")
    drawing.via(cell, DHIGH_X, y + 1.8, "m2", "m3")

    # XRoff
    resistor = drawing.pcell("rppd", w="1u", l="21.2u", b="0")
    bar_y = y + 1.5
    drawing.place(cell, resistor, RESISTOR_X, bar_y, rotate=270)
    gate_end = RESISTOR_X + 21.48
    iref_end = RESISTOR_X - 0.28

    # gate net
    gate_y = y - 0.35
    drawing.box(cell, "m1", gate_end - 0.08, gate_y, gate_end + 0.08, bar_y - 0.5)
    for x in (top_gate.gate[0], pair_low.gate[0], gate_end):
        drawing.via(cell, x, gate_y, "m1", "m2")
    trim_wire(drawing, cell, "m2", top_gate.gate[0], gate_y, gate_end, gate_y, 0.3)

    # iref
    # The XMrh gate is tapped below the gate run so that its via clears the run.
    iref_y = y + 1.0
    iref_x = pair_high.gate[0]
    drawing.box(cell, "m1", iref_x - 0.08, y - 0.9, iref_x + 0.08, gate_y)
    trim_stack(drawing, cell, iref_x, y - 0.9, flat=True)
    trim_wire(drawing, cell, "m3", iref_x, y - 0.9, iref_x, iref_y, 0.3)
    drawing.via(cell, iref_x, iref_y, "m2", "m3")
    drawing.via(cell, iref_end, iref_y, "m1", "m2")
    drawing.via(cell, IREF_X, iref_y, "m2", "m3")
    trim_wire(drawing, cell, "m2", IREF_X, iref_y, iref_end, iref_y, 0.3)
    trim_wire(drawing, cell, "m3", IREF_X, iref_y, IREF_X, TRIM_HEIGHT - 1.0, 0.3)

    # vbp
    trim_stack(drawing, cell, tail.gate[0], tail.gate[1], landing=True)
    trim_wire(drawing, cell, "m3", VBP_X, tail.gate[1], VBP_X, TRIM_HEIGHT - 1.0, 0.3)

    # vdd
    vdd_y = REPLICA_TAP_Y + 0.5
    drawing.via(cell, TOP_MIRROR_X + 0.5, vdd_y, "m1", "m2")
    trim_wire(drawing, cell, "m2", VDD_X, vdd_y, TOP_MIRROR_X + 0.5, vdd_y, 0.3)
    drawing.via(cell, VDD_X, vdd_y, "m2", "m3")


# ----------------------------------------------------------------------------
# Block
# ----------------------------------------------------------------------------
def trim_ports(drawing, cell):
    """Metal3 ports on the top edge: vdd, the signals in list order, vss."""
    centres = {"vdd": VDD_X, "foldp": FOLDP_X, "foldn": FOLDN_X, "vbp": VBP_X,
               "iref": IREF_X, "vss": VSS_X}
    for index, (_, control_x, width) in enumerate(trim_switch_places()):
        centres[f"trim{5 - index}"] = control_x + width / 2
    trim_wire(drawing, cell, "m3", VDD_X, ARRAY_TOP_TAP + 0.5, VDD_X, TRIM_HEIGHT - 0.5, 1.0)
    trim_wire(drawing, cell, "m3", VSS_X, TIE_A_Y + 0.39, VSS_X, TRIM_HEIGHT - 0.5, 1.0)
    for name in TRIM_PORTS:
        x = centres[name]
        drawing.pin(cell, "m3", name, x - 0.5, TRIM_HEIGHT - 2.0, x + 0.5, TRIM_HEIGHT)


def draw_trim(drawing):
    cell = drawing.layout.create_cell("pirsh_trim")
    trim_array(drawing, cell)
    trim_switches(drawing, cell)
    trim_inverters(drawing, cell)
    trim_mirror(drawing, cell)
    trim_replica(drawing, cell)
    trim_ports(drawing, cell)
    return cell


# ============================================================================
# pirsh_cmfb
# ============================================================================

# ----------------------------------------------------------------------------
# Floorplan of pirsh_cmfb (um, origin at the lower-left corner)
# ----------------------------------------------------------------------------
# The sense and refresh capacitors and the switch chain are mirrored about
# CMFB_CENTRE, p side left.

CMFB_CENTRE = 22.1
CMFB_TOP    = 72.0
CMFB_PINS   = 70.0

CMFB_ROWS = {
    "chain_n":  40.5,       # switch chain, NMOS
    "chain_p":  44.0,       # switch chain, PMOS
    "slow":     49.0,       # slow pair, in its own stail NWell
    "loads":    50.0,       # PMOS on vdd
    "fast":     64.0,       # fast pair, fast tail, slow-path loads
}

# vertical Metal3 tracks
CMFB_TRACKS = {
    "rbp":      1.0,
    "vdd":      1.5,
    "rtp":      2.0,
    "senp":     17.1,
    "senn":     27.1,
    "vcm":      30.5,
    "tail":     33.5,
    "sdio":     34.5,
    "vbp":      36.5,
    "rtn":      42.2,
    "rbn":      43.2,
    "phi1":     44.6,
    "phi1b":    46.2,
    "phi2":     47.8,
    "phi2b":    49.4,
    "sint":     50.5,
    "fref":     54.0,
    "fdio":     56.31,
    "tail_out": 60.0,
    "vdd_cap":  62.8,
    "vss":      72.7,
}

CMFB_PORTS = {
    "vdd":      (0.5, 2.5),
    "senp":     (16.6, 17.6),
    "senn":     (26.6, 27.6),
    "vcm":      (30.0, 31.0),
    "tail":     (33.0, 34.0),
    "vbp":      (36.0, 37.0),
    "vbn":      (39.0, 40.0),
    "phi1":     (44.1, 45.1),
    "phi1b":    (45.7, 46.7),
    "phi2":     (47.3, 48.3),
    "phi2b":    (48.9, 49.9),
    "vss":      (71.5, 73.5),
}


def draw_cmfb(drawing):
    d = drawing
    cell = d.layout.create_cell("pirsh_cmfb")
    centre = CMFB_CENTRE
    row = CMFB_ROWS
    track = CMFB_TRACKS

    def mirror(x):
        return 2 * centre - x

    # ------------------------------------------------------------------------
    # Capacitors
    # ------------------------------------------------------------------------
    unit = d.pcell("cmim", w="16u", l="16u")
    for x, y in ((4.6, 0.6), (4.6, 18.6)):
        d.place(cell, unit, x, y)
        d.place(cell, unit, mirror(x + 16.0), y)
    d.place(cell, d.pcell("cmim", w="26u", l="26u"), 45.6, 0.6)
    d.place(cell, d.pcell("cmim", w="18u", l="18u"), 53.6, 28.6)

    # refresh plates and sense top plates, p side then n side
    for side in (lambda x: x, mirror):
        d.box(cell, "topm1", side(1.18), 10.0, side(5.6), 11.64)
        d.via(cell, side(track["rtp"]), 10.82, "m3", "topm1")
        d.box(cell, "m5", side(0.55), 3.0, side(4.2), 4.0)
        d.via(cell, side(track["rbp"]), 3.5, "m3", "m5", 2, 2)
        d.box(cell, "topm1", side(16.28), 33.5, side(17.92), 37.42)
        d.via(cell, side(track["senp"]), 36.6, "m3", "topm1")

    # sense node, the joined bottom plates
    d.box(cell, "m5", 21.2, 18.0, 23.0, 35.2)
    d.via(cell, centre, 34.0, "m3", "m5", 2, 2)

    # integrator plates
    d.box(cell, "topm1", 49.68, 26.0, 51.32, 30.32)
    d.via(cell, track["sint"], 29.5, "m3", "topm1")
    d.box(cell, "m5", 50.19, 29.0, 53.4, 30.0)
    d.box(cell, "m5", 72.0, 4.0, 73.4, 6.0)
    d.via(cell, track["vss"], 5.0, "m3", "m5", 2, 2)
    d.box(cell, "topm1", 61.98, 45.0, 63.62, 49.42)
    d.via(cell, track["vdd_cap"], 48.6, "m3", "topm1")

    # ------------------------------------------------------------------------
    # Switch chain
    # ------------------------------------------------------------------------
    # One diffusion chain per row: senp rtp vcm rbp sense sense rbn vcm rtn
    # senn, with the sense-node dummy as the middle finger.
    gates_n = ["phi1", "phi2", "phi2", "phi1", "phi1b", "phi1", "phi2", "phi2", "phi1"]
    gates_p = ["phi1b", "phi2b", "phi2b", "phi1b", "phi1", "phi1b", "phi2b", "phi2b", "phi1b"]
    reach_n = {"phi2": 0.0, "phi1": 0.6, "phi1b": 1.2}
    reach_p = {"phi2b": 0.0, "phi1b": 0.6, "phi1": 1.2}
    nets = ["senp", "rtp", "vcm", "rbp", "sense", "sense", "rbn", "vcm", "rtn", "senn"]

    start_n = centre - 0.15 - 0.83 * 4.5
    start_p = centre - 0.15 - 0.78 * 4.5
    nmos = [Mos(d, cell, "n", 0.5, 0.45, 1, start_n + 0.83 * k, row["chain_n"], top=False,
                reach=reach_n[g]) for k, g in enumerate(gates_n)]
    pmos = [Mos(d, cell, "p", 0.5, 0.40, 1, start_p + 0.78 * k, row["chain_p"], top=True,
                reach=reach_p[g]) for k, g in enumerate(gates_p)]
    stripes_n = [m.stripes[0] for m in nmos] + [nmos[-1].stripes[1]]
    stripes_p = [m.stripes[0] for m in pmos] + [pmos[-1].stripes[1]]

    # stripes joined row to row with a short jog
    jog = 43.75
    for x_n, x_p in zip(stripes_n, stripes_p):
        d.strap(cell, x_n, row["chain_n"] + 0.5, jog)
        d.hwire(cell, "m1", jog, x_n, x_p, width=0.16)
        d.strap(cell, x_p, jog, row["chain_p"])

    # chain nodes out to the sides
    # The bottom-plate exits keep clear of the phi2 line under the NMOS row.
    # Beside it, 0.9 fF of coupling onto rbp and rbn left the held output CM
    # 9 mV high in the extracted core.
    exits = {"rtp": 41.8, "rbp": 42.4, "senp": 43.0,
             "rtn": 41.8, "rbn": 42.4, "senn": 43.0, "vcm": 43.6}
    for name, y in exits.items():
        stripes = [x for x, net in zip(stripes_n, nets) if net == name]
        d.link(cell, y, stripes, track[name])
    d.hwire(cell, "m2", exits["vcm"], 16.5, stripes_n[2])
    for name in ("rbp", "rbn"):
        d.vwire(cell, "m3", track[name], 3.5, exits[name])
    for name in ("rtp", "rtn"):
        d.vwire(cell, "m3", track[name], 10.82, exits[name])

    d.hwire(cell, "m1", 41.5, stripes_n[4], stripes_n[5], width=0.16)
    d.via(cell, centre, 41.5, "m1", "m3")

    # clock lines
    # Every line that crosses the n-side tracks on its way in is carried on
    # across the p-side tracks, so that both sides see the same coupling.
    lowest = {}
    for devices, gates, x_end in ((nmos, gates_n, 0.6), (pmos, gates_p, 16.0)):
        for name in set(gates):
            fingers = [m for m, g in zip(devices, gates) if g == name]
            y = fingers[0].gate[1]
            d.link(cell, y, [m.gate[0] for m in fingers], track[name])
            d.hwire(cell, "m2", y, x_end, fingers[0].gate[0])
            lowest[name] = min(y, lowest.get(name, y))
    for name, y in lowest.items():
        d.riser(cell, track[name], y, CMFB_TOP)

    # wells and taps
    d.box(cell, "tgo", 17.6, 38.4, 26.6, 46.6)
    d.box(cell, "nwell", 16.06, 43.26, 26.4, 45.24)
    d.place(cell, d.pcell("ntap1", w="1u", l="1.5u"), 16.3, 43.5)
    d.strap(cell, 16.8, 44.6, 46.6)
    d.link(cell, 46.6, [16.8], track["vdd"])
    d.place(cell, d.pcell("ptap1", w="8u", l="0.78u"), 18.1, 37.3)
    d.link(cell, 37.69, [25.6], track["vss"])
    d.hwire(cell, "m2", 37.69, 0.6, 25.6)

    # ------------------------------------------------------------------------
    # Slow pair
    # ------------------------------------------------------------------------
    # XMss (A) and XMsr (B) as A B B A A B B A with shared stail sources.
    # The end dummies have every terminal on stail, the well's own net.
    order = "ABBAABBA"
    slow = [Mos(d, cell, "p", 10.0, 4.0, 1, 6.08 + 4.38 * k, row["slow"], top=(name == "A"))
            for k, name in enumerate(order)]
    dummies = [Mos(d, cell, "p", 10.0, 4.0, 1, x, row["slow"], top=True) for x in (1.0, 41.82)]
    stripe = [m.stripes[0] for m in slow] + [slow[-1].stripes[1]]
    tap_slow = 60.6

    for x in stripe[1::2]:
        d.strap(cell, x, row["slow"] + 10.0, tap_slow)
    for m in dummies:
        for x in m.stripes:
            d.strap(cell, x, row["slow"] + 10.0, tap_slow)
        d.strap(cell, m.gate[0], m.gate[1], tap_slow)

    gate_a = [m for m, name in zip(slow, order) if name == "A"]
    gate_b = [m for m, name in zip(slow, order) if name == "B"]
    d.link(cell, gate_a[0].gate[1], [m.gate[0] for m in gate_a])
    d.via(cell, centre, gate_a[0].gate[1], "m2", "m3")
    d.link(cell, gate_b[0].gate[1], [m.gate[0] for m in gate_b])
    d.via(cell, track["vcm"], gate_b[0].gate[1], "m2", "m3")

    # drains
    d.link(cell, 51.3, stripe[0::4])
    d.via(cell, track["sdio"], 51.3, "m2", "m3")
    d.link(cell, 52.2, [stripe[2], stripe[6]], track["sint"])

    d.box(cell, "psd", 0.82, 48.6, 46.68, 59.4)
    d.box(cell, "tgo", 0.3, 48.1, 47.2, 60.0)
    d.box(cell, "nwell", 0.3, 48.3, 47.2, 61.6)
    d.place(cell, d.pcell("ntap1", w="45.6u", l="1u"), 1.0, 60.3)

    # ------------------------------------------------------------------------
    # PMOS on vdd: slow tail source, fast-path loads, tail output
    # ------------------------------------------------------------------------
    tail_source = Mos(d, cell, "p", 1.0, 2.5, 1, 50.0, row["loads"], top=False)
    load_ref = Mos(d, cell, "p", 2.0, 0.5, 1, 54.4, row["loads"], top=False)
    load_sense = Mos(d, cell, "p", 2.0, 0.5, 1, 55.28, row["loads"], top=False)
    output = Mos(d, cell, "p", 2.0, 0.5, 12, 57.4, row["loads"], top=False)
    tap_loads = 53.6

    # sources up to the tap
    d.strap(cell, tail_source.stripes[1], row["loads"] + 1.0, tap_loads)
    for x in [load_ref.stripes[1]] + output.stripes[0::2]:
        d.strap(cell, x, row["loads"] + 2.0, tap_loads)

    # stail from the slow pair
    d.link(cell, 50.4, [stripe[7], tail_source.stripes[0]])

    # vbp gate
    d.link(cell, tail_source.gate[1], [tail_source.gate[0]], track["vbp"])
    d.riser(cell, track["vbp"], tail_source.gate[1], CMFB_TOP)

    # diode loads
    y_gate = load_ref.gate[1]
    d.strap(cell, load_ref.stripes[0], row["loads"], y_gate)
    d.hwire(cell, "m1", y_gate, track["fref"] - 0.145, load_ref.gate[0], width=0.16)
    d.via(cell, track["fref"], y_gate, "m1", "m3")
    d.strap(cell, load_sense.stripes[1], row["loads"], y_gate)
    d.hwire(cell, "m1", y_gate, load_sense.gate[0], output.gate[0] - output.gate_half,
            width=0.16)
    d.box(cell, "m1", load_sense.gate[0], y_gate - 0.15, track["fdio"] + 0.145, y_gate + 0.15)
    d.via(cell, track["fdio"], y_gate, "m1", "m3")

    # tail output
    d.link(cell, 51.6, output.stripes[1::2])
    d.via(cell, track["tail_out"], 51.6, "m2", "m3")
    d.vwire(cell, "m3", track["tail_out"], 51.6, 56.7)
    d.via(cell, track["tail_out"], 56.7, "m2", "m3")
    d.hwire(cell, "m2", 56.7, track["tail"], track["tail_out"])
    d.via(cell, track["tail"], 56.7, "m2", "m3")
    d.riser(cell, track["tail"], 56.7, CMFB_TOP)

    d.box(cell, "tgo", 49.3, 49.0, 68.9, 52.9)
    d.box(cell, "nwell", 49.3, 49.3, 68.9, 54.7)
    d.place(cell, d.pcell("ntap1", w="17.4u", l="1u"), 51.0, 53.4)

    # ------------------------------------------------------------------------
    # Fast pair, fast tail source, slow-path loads
    # ------------------------------------------------------------------------
    # XMfs (A) and XMfr (B) as A B B A, with a grounded dummy at each end.
    order = "ABBA"
    fast = [Mos(d, cell, "n", 5.0, 1.0, 1, 18.08 + 1.38 * k, row["fast"], top=(name == "A"))
            for k, name in enumerate(order)]
    ends = [Mos(d, cell, "n", 5.0, 1.0, 1, x, row["fast"], top=True) for x in (16.0, 24.3)]
    stripe = [m.stripes[0] for m in fast] + [fast[-1].stripes[1]]
    fast_source = Mos(d, cell, "n", 3.75, 4.0, 1, 27.0, row["fast"], top=True)
    sink_diode = Mos(d, cell, "n", 2.0, 16.0, 1, 33.5, row["fast"], top=True)
    sink_out = Mos(d, cell, "n", 2.0, 16.0, 1, 49.88, row["fast"], top=True)
    tap_fast = 62.6

    # dummies and sources down to the tap
    for m, x_tie in ((ends[0], ends[0].stripes[0]), (ends[1], ends[1].stripes[1])):
        d.diode(cell, m, x_tie)
        for x in m.stripes:
            d.strap(cell, x, row["fast"], tap_fast)
    d.strap(cell, fast_source.stripes[1], row["fast"], tap_fast)
    d.strap(cell, sink_diode.stripes[1], row["fast"], tap_fast)

    # pair gates
    gate_a = [m for m, name in zip(fast, order) if name == "A"]
    gate_b = [m for m, name in zip(fast, order) if name == "B"]
    d.link(cell, gate_a[0].gate[1], [m.gate[0] for m in gate_a])
    d.via(cell, centre, gate_a[0].gate[1], "m2", "m3")
    d.link(cell, gate_b[0].gate[1], [m.gate[0] for m in gate_b], track["vcm"])

    # pair drains and tail
    d.link(cell, 65.7, [stripe[1], stripe[3], fast_source.stripes[0]])
    d.link(cell, 66.9, [stripe[0], stripe[4]], track["fdio"])
    d.vwire(cell, "m3", track["fdio"], y_gate, 66.9)
    d.link(cell, 67.5, [stripe[2]], track["fref"])
    d.vwire(cell, "m3", track["fref"], y_gate, 67.5)

    # integrator node
    d.link(cell, fast_source.gate[1], [fast_source.gate[0]], track["sint"])
    d.link(cell, 65.0, [sink_out.stripes[1]], track["sint"])
    d.vwire(cell, "m3", track["sint"], 29.5, fast_source.gate[1])

    # sink diode and its gate line
    y_sink = sink_diode.gate[1]
    d.strap(cell, sink_diode.stripes[0], row["fast"] + 2.0, y_sink)
    d.hwire(cell, "m1", y_sink, sink_diode.stripes[0], sink_out.gate[0], width=0.16)
    d.via(cell, track["sdio"], y_sink, "m1", "m3")
    d.vwire(cell, "m3", track["sdio"], 51.3, y_sink)

    d.box(cell, "tgo", 15.4, 63.25, 67.2, 70.0)
    d.place(cell, d.pcell("ptap1", w="51.5u", l="0.78u"), 15.5, 62.15)
    d.link(cell, 62.54, [66.6], track["vss"])

    # ------------------------------------------------------------------------
    # Supplies and shared tracks
    # ------------------------------------------------------------------------
    d.link(cell, 53.9, [51.5], track["vdd"])
    d.hwire(cell, "m2", 53.9, 51.5, track["vdd_cap"])
    d.via(cell, track["vdd_cap"], 53.9, "m2", "m3")
    d.vwire(cell, "m3", track["vdd_cap"], 48.6, 53.9)
    d.riser(cell, track["vdd"], 46.6, CMFB_TOP)
    d.riser(cell, track["vss"], 5.0, CMFB_TOP)

    d.vwire(cell, "m3", centre, 34.0, gate_a[0].gate[1])
    d.riser(cell, track["vcm"], 43.3, CMFB_TOP)
    d.riser(cell, track["senp"], 36.6, CMFB_TOP)
    d.riser(cell, track["senn"], 36.6, CMFB_TOP)

    # ------------------------------------------------------------------------
    # Ports
    # ------------------------------------------------------------------------
    # vbn is not used inside the block and keeps a bare stub.
    for name, (x1, x2) in CMFB_PORTS.items():
        d.pin(cell, "m3", name, x1, CMFB_PINS, x2, CMFB_TOP)

    return cell


# ============================================================================
# pirsh_corebias
# ============================================================================

# ----------------------------------------------------------------------------
# Floorplan of pirsh_corebias (um, origin at the lower-left corner)
# ----------------------------------------------------------------------------
# NMOS row at the bottom with its gates below, PMOS row above with its gates
# on top and their upper edges aligned, so every gate lands on one height.

BIAS_TOP    = 26.0
BIAS_PINS   = 24.0
BIAS_NMOS   = 2.5       # lower edge of the NMOS row
BIAS_PMOS   = 23.8      # upper edge of the PMOS row

# vertical Metal3 tracks, in port order
BIAS_TRACKS = {
    "vdd":      1.5,
    "ib1":      3.5,
    "ib2":      5.5,
    "vbl":      7.5,
    "vbpc":     9.5,
    "vbnc":     17.3,
    "vbn":      20.34,
    "vabn":     22.5,
    "vss":      34.0,
}

BIAS_PORTS = {
    "vdd":      (0.5, 2.5),
    "ib1":      (3.0, 4.0),
    "ib2":      (5.0, 6.0),
    "vbl":      (7.0, 8.0),
    "vbpc":     (9.0, 10.0),
    "vbnc":     (16.8, 17.8),
    "vbn":      (19.84, 20.84),
    "vabn":     (22.0, 23.0),
    "vss":      (33.0, 35.0),
}


def draw_corebias(drawing):
    d = drawing
    cell = d.layout.create_cell("pirsh_corebias")
    track = BIAS_TRACKS

    def pmos(finger, length, fingers, x):
        return Mos(d, cell, "p", finger, length, fingers, x, BIAS_PMOS - finger, top=True)

    def nmos(finger, length, fingers, x):
        return Mos(d, cell, "n", finger, length, fingers, x, BIAS_NMOS, top=False)

    # ------------------------------------------------------------------------
    # PMOS row
    # ------------------------------------------------------------------------
    ap1 = pmos(4.0, 0.5, 1, 1.0)
    ap2 = pmos(4.6, 0.5, 1, 3.0)
    bp = pmos(10.0, 1.0, 1, 5.2)          # ib1 master and its three copies,
    an0 = pmos(10.0, 1.0, 1, 6.58)        # in pairs that share the vdd source
    bc0 = pmos(10.0, 1.0, 1, 9.3)
    bn0 = pmos(10.0, 1.0, 1, 10.68)
    bn3 = pmos(8.0, 1.0, 4, 13.4)
    bl3 = pmos(8.0, 1.0, 4, 20.2)
    pc1 = pmos(1.2, 1.0, 1, 27.0)
    bl4 = pmos(10.0, 4.0, 1, 29.6)

    # class-AB diodes, pst and ib2
    y_gate = ap1.gate[1]
    d.strap(cell, ap1.stripes[1], BIAS_PMOS, y_gate)
    d.strap(cell, ap2.stripes[0], BIAS_PMOS, y_gate)
    d.hwire(cell, "m1", y_gate, ap1.gate[0], ap2.stripes[0], width=0.16)
    d.diode(cell, ap2, ap2.stripes[1])
    d.link(cell, 21.0, [ap2.stripes[1]], track["ib2"])

    # ib1 master and gate line
    d.diode(cell, bp, bp.stripes[0])
    d.link(cell, y_gate, [m.gate[0] for m in (bp, an0, bc0, bn0)], track["ib1"])

    # sources to the tap
    for x in (ap1.stripes[0], bp.stripes[1], bc0.stripes[1], pc1.stripes[1], bl4.stripes[1]):
        d.strap(cell, x, 12.3, BIAS_PMOS - 10.0)
    d.strap(cell, ap1.stripes[0], BIAS_PMOS - 10.0, ap1.y)
    d.strap(cell, pc1.stripes[1], BIAS_PMOS - 10.0, pc1.y)

    # cascode replicas and their sources
    d.link(cell, 17.0, [bn0.stripes[1]] + bn3.stripes[0::2])
    d.link(cell, 19.0, bl3.stripes[0::2] + [bl4.stripes[0]])

    # vbpc diode and gate line
    d.diode(cell, pc1, pc1.stripes[0])
    d.link(cell, y_gate, [bn3.gate[0], bl3.gate[0], pc1.gate[0]])
    d.link(cell, 23.2, [pc1.stripes[0]], track["vbpc"])

    # vbl to the load gate
    d.via(cell, bl4.gate[0], y_gate, "m1", "m3")
    d.vwire(cell, "m3", bl4.gate[0], 20.0, y_gate)
    d.link(cell, 20.0, bl3.stripes[1::2], track["vbl"])
    d.hwire(cell, "m2", 20.0, track["vbl"], bl4.gate[0])
    d.via(cell, bl4.gate[0], 20.0, "m2", "m3")

    # PMOS drains out
    d.link(cell, 16.0, [an0.stripes[1]], track["vabn"])
    d.link(cell, 15.0, [bc0.stripes[0]], track["vbnc"])
    d.link(cell, 18.0, bn3.stripes[1::2], track["vbn"])

    d.box(cell, "tgo", 0.3, 13.1, 34.95, 24.6)
    d.box(cell, "nwell", 0.3, 11.56, 34.95, 24.45)
    d.place(cell, d.pcell("ntap1", w="33.4u", l="1u"), 1.0, 11.8)
    d.via(cell, track["vdd"], 12.3, "m1", "m3")

    # ------------------------------------------------------------------------
    # NMOS row
    # ------------------------------------------------------------------------
    an2 = nmos(2.3, 0.5, 1, 1.0)
    an1 = nmos(1.8, 0.5, 1, 2.6)
    pc0 = nmos(1.8, 0.5, 1, 3.48)         # copies an1, sharing its vss source
    bc1 = nmos(1.6, 3.0, 1, 5.4)
    bn2 = nmos(8.0, 1.0, 2, 10.0)
    bl2 = nmos(8.0, 1.0, 2, 14.0)
    bn1 = nmos(3.75, 4.0, 1, 18.0)
    bl1 = nmos(3.75, 4.0, 1, 23.6)

    # class-AB NMOS diodes and nst
    d.diode(cell, an2, an2.stripes[0])
    d.strap(cell, an2.stripes[1], BIAS_NMOS, an1.gate[1])
    d.strap(cell, an1.stripes[0], BIAS_NMOS, an1.gate[1])
    d.hwire(cell, "m1", an1.gate[1], an2.stripes[1], an1.gate[0], width=0.16)
    d.link(cell, an1.gate[1], [an1.gate[0], pc0.gate[0]])
    d.link(cell, 4.0, [an2.stripes[0]], track["vabn"])
    d.link(cell, 3.4, [pc0.stripes[1]], track["vbpc"])

    # vbnc diode and cascode gate line
    d.diode(cell, bc1, bc1.stripes[1])
    d.link(cell, bc1.gate[1], [bc1.gate[0], bn2.gate[0], bl2.gate[0]], track["vbnc"])

    # cascodes and sinks
    d.link(cell, 5.0, bn2.stripes[0::2] + [bn1.stripes[0]])
    d.link(cell, 5.6, bl2.stripes[0::2] + [bl1.stripes[0]])
    d.link(cell, 7.0, [bn2.stripes[1]], track["vbn"])
    d.link(cell, 8.0, [bl2.stripes[1]], track["vbl"])
    d.link(cell, bn1.gate[1], [bn1.gate[0], bl1.gate[0]], track["vbn"])

    # sources to the tap
    for x in (pc0.stripes[0], bc1.stripes[0], bn1.stripes[1], bl1.stripes[1]):
        d.strap(cell, x, BIAS_NMOS, 0.8)

    d.box(cell, "tgo", 0.6, 1.5, 28.8, 11.1)
    d.place(cell, d.pcell("ptap1", w="27.5u", l="0.78u"), 1.0, 0.4)
    d.link(cell, 0.79, [28.0], track["vss"])

    # ------------------------------------------------------------------------
    # Ports
    # ------------------------------------------------------------------------
    lowest = {"vdd": 12.3, "ib1": y_gate, "ib2": 21.0, "vbl": 8.0, "vbpc": 3.4,
              "vbnc": bc1.gate[1], "vbn": bn1.gate[1], "vabn": 4.0, "vss": 0.79}
    for name, y in lowest.items():
        d.riser(cell, track[name], y, BIAS_TOP)
    for name, (x1, x2) in BIAS_PORTS.items():
        d.pin(cell, "m3", name, x1, BIAS_PINS, x2, BIAS_TOP)

    return cell


# ============================================================================
# pirsh_core
# ============================================================================

# Block ports to core nets, as pirsh_core.sp instantiates the blocks.
CORE_BLOCKS = [
    ("pirsh_trim", {"vdd": "vdd", "vss": "vss", "foldp": "foldp", "foldn": "foldn",
                    "vbp": "ib1", "iref": "ib3", "trim5": "trim5", "trim4": "trim4",
                    "trim3": "trim3", "trim2": "trim2", "trim1": "trim1", "trim0": "trim0"}),
    ("pirsh_ota", {"vdd": "vdd", "vss": "vss", "inp": "sumn", "inn": "sump",
                   "outp": "outp", "outn": "outn", "foldp": "foldp", "foldn": "foldn",
                   "tail": "tail", "phi1": "phi1", "phi1b": "phi1b", "vbp": "ib1",
                   "vbl": "vbl", "vbpc": "vbpc", "vbnc": "vbnc", "vbn": "vbn",
                   "vabp": "ib2", "vabn": "vabn"}),
    ("pirsh_corebias", {"vdd": "vdd", "vss": "vss", "ib1": "ib1", "ib2": "ib2",
                        "vbl": "vbl", "vbpc": "vbpc", "vbnc": "vbnc", "vbn": "vbn",
                        "vabn": "vabn"}),
    ("pirsh_cmfb", {"vdd": "vdd", "vss": "vss", "senp": "senp", "senn": "senn",
                    "vcm": "vcm", "tail": "tail", "vbp": "ib1", "vbn": "vbn",
                    "phi1": "phi1", "phi1b": "phi1b", "phi2": "phi2", "phi2b": "phi2b"}),
]
CORE_PORTS = ["vdd", "vss", "sump", "sumn", "outp", "outn", "senp", "senn", "vcm", "ib1",
         "ib2", "ib3", "phi1", "phi1b", "phi2", "phi2b", "trim5", "trim4", "trim3",
         "trim2", "trim1", "trim0"]

CORE_GAP         = 6.0       # between blocks
CORE_TRACK       = 1.0       # Metal4 track width
CORE_SUPPLY      = 4.0       # vdd and vss track width
CORE_PITCH       = 1.6       # track spacing beyond the width
CORE_MARGIN      = 3.0       # block tops to the first track
CORE_TOP_MARGIN  = 3.0       # last track to the core's top edge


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


def draw_core(drawing, cells):
    """pirsh_core from its four blocks: a row of blocks under a Metal4 channel."""
    top = drawing.layout.create_cell("pirsh_core")

    # blocks in a row
    placed, x = [], 0.0
    for name, nets in CORE_BLOCKS:
        cell = cells[name]
        box = cell.bbox()
        left, bottom = box.left / 1000, box.bottom / 1000
        drawing.place(top, cell, x - left, -bottom)
        pins = block_pins(drawing, cell)
        missing = set(nets) - set(pins)
        if missing:
            raise ValueError(f"{name} lacks pins {sorted(missing)}")
        for port, (x1, y1, x2, y2) in pins.items():
            placed.append((nets[port], x1 + x - left, y1 - bottom, x2 + x - left, y2 - bottom))
        x += box.width() / 1000 + CORE_GAP
    width = x - CORE_GAP
    height = max(y2 for *_, y2 in placed)

    # one track for each net that joins two or more pins
    count = {}
    for net, *_ in placed:
        count[net] = count.get(net, 0) + 1
    # fold and tail nets lowest, clocks on the top tracks beyond the supplies
    shared = [net for net in ["foldp", "foldn", "tail", "ib1", "ib2", "vbl", "vbpc", "vbnc",
                              "vbn", "vabn", "vdd", "vss", "phi1", "phi1b"]
              if count.get(net, 0) > 1]
    tracks, y = {}, height + CORE_MARGIN
    for net in shared:
        size = CORE_SUPPLY if net in ("vdd", "vss") else CORE_TRACK
        tracks[net] = (y, y + size)
        y += size + CORE_PITCH
    ceiling = y - CORE_PITCH + CORE_TOP_MARGIN
    for net, (y1, y2) in tracks.items():
        xs = [(x1 + x2) / 2 for n, x1, _, x2, _ in placed if n == net]
        drawing.box(top, "m4", min(xs) - 1.0, y1, max(xs) + 1.0, y2)

    # stubs up from every pin, on to the top edge for one pin of each port
    exposed = set()
    for net, x1, y1, x2, y2 in placed:
        reach = None
        if net in CORE_PORTS and net not in exposed:
            reach = ceiling
            exposed.add(net)
        elif net in tracks:
            reach = tracks[net][1]
        if reach is None:
            raise ValueError(f"pin on net {net} goes nowhere")
        drawing.box(top, "m3", x1, y2, x2, reach)
        if net in tracks:
            y_low, y_high = tracks[net]
            rows = max(1, int((y_high - y_low - 0.2) / 0.6))
            columns = max(1, int((x2 - x1 - 0.2) / 0.6))
            drawing.via(top, (x1 + x2) / 2, (y_low + y_high) / 2, "m3", "m4",
                        columns=columns, rows=rows)
        if reach == ceiling:
            drawing.pin(top, "m3", net, x1, ceiling - 2.0, x2, ceiling)
    missing = set(CORE_PORTS) - exposed
    if missing:
        raise ValueError(f"core ports without a pin: {sorted(missing)}")
    return top


if __name__ == "__main__":
    if len(sys.argv) != 2:
        sys.exit("usage: $PYTHON_EXE layout/pirsh_core.py GDS")
    drawing = Drawing()
    cells = {
        "pirsh_ota":      draw_ota(drawing),
        "pirsh_trim":     draw_trim(drawing),
        "pirsh_cmfb":     draw_cmfb(drawing),
        "pirsh_corebias": draw_corebias(drawing),
    }
    core = draw_core(drawing, cells)
    drawing.layout.write(sys.argv[1])
    box = core.dbbox()
    print(f"pirsh_core {box.width():.2f} x {box.height():.2f} um written to {sys.argv[1]}")
