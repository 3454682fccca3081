# ============================================================================
# pirsh_ota.py   drawn folded-cascode OTA with class-AB output
# ============================================================================

import sys

from drawing import Drawing, Mos, write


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


if __name__ == "__main__":
    if len(sys.argv) != 2:
        sys.exit("usage: $PYTHON_EXE layout/pirsh_ota.py GDS")
    drawing = Drawing()
    ota = draw_ota(drawing)
    write(drawing, ota, sys.argv[1])
