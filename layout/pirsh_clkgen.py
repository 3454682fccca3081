# ============================================================================
# pirsh_clkgen.py   drawn non-overlapping clock generator
# ============================================================================

import math
import sys

from drawing import Drawing, Mos, write


# ----------------------------------------------------------------------------
# Floorplan (um, origin at the lower-left corner)
# ----------------------------------------------------------------------------
# Two bands, each a ptap, an NMOS row with its gates on top, a channel of
# Metal2 tracks, a PMOS row with its gates below and an ntap. The logic band
# sits above the RC band along the bottom edge, and the phase drivers in the
# band along the top edge. Inter-band nets rise on Metal3 in the gaps
# between columns and jog on Metal4 between the bands.

CLK_BAR         = 5.0       # vdd bar on the left edge, vss bar on the right
CLK_GAP         = 1.4       # between columns
CLK_PIN         = 2.0       # pin height on both edges
CLK_HEIGHT      = 87.0
CLK_LEFT        = 7.4       # first logic column, after the phi2b drop
CLK_JOGS        = (46.6, 47.2, 47.8, 48.4, 49.0)      # Metal4 rows between the bands

# active bottoms of the taps and the NMOS row, top of the PMOS row
CLK_LOGIC = {
    "ptap":     25.0,
    "nmos":     26.8,
    "pmos_top": 46.4,
    "ntap":     47.3,
    "tracks":   (32.0, 32.8, 33.6, 34.4, 35.2),
}
CLK_DRIVE = {
    "ptap":     49.4,
    "nmos":     51.2,
    "pmos_top": 81.7,
    "ntap":     82.6,
    "tracks":   (62.4, 63.2, 64.0, 64.8, 65.6),
}

# Phase lines rise from the NMOS drain bars to the top edge. The widths follow
# the loads, about 3.6 pF on phi1b and 1.7 pF on phi1, for their 1 ns edges.
CLK_LINES = {
    "phi1":     2.0,
    "phi1b":    4.0,
    "phi2":     1.0,
    "phi2b":    1.5,
    "phi1e":    1.0,
    "phi1eb":   1.0,
}
CLK_SPLIT       = 0.3       # phi1 and phi1b lines, each this far off the centre

# RC band: two rows of resistors along the bottom edge, the capacitors in a
# row over them, each capacitor's top-plate via above it, and Metal4 rows
# that join both to the logic band's risers.
CLK_RES_ROWS    = (1.6, 3.6)        # upper edges of the rotated bars
CLK_CAP_Y       = 5.0
CLK_CAP_GAP     = 2.0
CLK_PLATE_Y     = 22.3              # clear of the tallest capacitor's plate
CLK_RC_JOGS     = (23.0, 23.6, 24.2, 24.8)

# Delays: driver net, slow net, resistor length, capacitor side, resistor row,
# left end of the resistor, gap of the slow net's riser into the logic band.
# The capacitors sit left to right in this order.
CLK_RC = [
    ("holdfb1", "holdfbslow",   26.0, 14.0, 0, 7.0,  1),
    ("clkd1",   "clkdslow",     13.0, 12.0, 1, 21.0, 7),
    ("phi1",    "samplefbslow", 26.0, 16.0, 0, 37.2, 10),
    ("late1",   "lateslow",     13.0, 14.5, 1, 52.0, 14),
]

# ----------------------------------------------------------------------------
# Columns, left to right
# ----------------------------------------------------------------------------
# Inverters: (finger, length, fingers) of the NMOS and PMOS, input, output.
# NOR gates: NMOS finger, PMOS finger, PMOS fingers a device, inputs a and b,
# output. A NOR's a input takes the upper track so that its gate risers
# clear those of b.

CLK_LOGIC_COLUMNS = [
    ("Xg1",  "inv", (2.0, 0.45, 1), (5.0, 0.4, 1), "phi2b", "holdfb1"),
    ("Xg2",  "inv", (1.0, 0.45, 1), (2.5, 0.4, 1), "holdfbslow", "holdfb2"),
    ("Xg3",  "inv", (4.0, 0.45, 1), (10.0, 0.4, 1), "holdfb2", "holdfb"),
    ("Xsg",  "nor", 2.0, 10.0, 1, "clkn", "holdfb", "early"),
    ("Xin1", "inv", (2.0, 0.45, 1), (5.0, 0.4, 1), "clk", "clkn"),
    ("Xin2", "inv", (2.0, 0.45, 1), (5.0, 0.4, 1), "clkn", "clkp"),
    ("Xck1", "inv", (2.0, 0.45, 1), (5.0, 0.4, 1), "clkp", "clkd1"),
    ("Xck2", "inv", (2.0, 0.45, 1), (5.0, 0.4, 1), "clkdslow", "clkd"),
    ("Xhg",  "nor", 4.0, 10.0, 2, "clkd", "samplefb", "hold"),
    ("Xf2",  "inv", (3.0, 0.45, 2), (7.5, 0.4, 2), "samplefb1", "samplefb"),
    ("Xf1",  "inv", (1.0, 0.45, 1), (2.5, 0.4, 1), "samplefbslow", "samplefb1"),
    ("Xsn",  "nor", 4.0, 10.0, 2, "early", "late", "samplen"),
    ("Xl3",  "inv", (3.0, 0.45, 2), (7.5, 0.4, 2), "late2", "late"),
    ("Xl2",  "inv", (1.0, 0.45, 1), (2.5, 0.4, 1), "lateslow", "late2"),
    ("Xl1",  "inv", (4.0, 0.45, 1), (10.0, 0.4, 1), "late0", "late1"),
    ("Xl0",  "inv", (1.0, 0.45, 1), (2.5, 0.4, 1), "early", "late0"),
]

# Drivers from the centre outwards; the left list runs right to left.
CLK_DRIVE_LEFT = [
    ("Xs3",  "inv", (6.0, 0.45, 4), (10.0, 0.4, 6), "sample2", "phi1"),
    ("Xs2",  "inv", (6.0, 0.45, 1), (7.5, 0.4, 2), "sample1", "sample2"),
    ("Xs1",  "inv", (2.0, 0.45, 1), (5.0, 0.4, 1), "samplen", "sample1"),
    ("Xe5",  "inv", (8.0, 0.45, 1), (10.0, 0.4, 2), "earlyb2", "phi1eb"),
    ("Xe4",  "inv", (2.0, 0.45, 1), (5.0, 0.4, 1), "earlyb1", "earlyb2"),
    ("Xe3",  "inv", (1.0, 0.45, 1), (2.5, 0.4, 1), "early", "earlyb1"),
    ("Xh5",  "inv", (10.0, 0.45, 2), (10.0, 0.4, 5), "holdb2", "phi2b"),
    ("Xh4",  "inv", (6.0, 0.45, 1), (7.5, 0.4, 2), "holdb1", "holdb2"),
    ("Xh3",  "inv", (2.0, 0.45, 1), (5.0, 0.4, 1), "hold", "holdb1"),
]
CLK_DRIVE_RIGHT = [
    ("Xs5",  "inv", (8.0, 0.45, 8), (10.0, 0.4, 16), "sampleb1", "phi1b"),
    ("Xs4",  "inv", (6.0, 0.45, 1), (15.0, 0.4, 1), "samplen", "sampleb1"),
    ("Xe1",  "inv", (2.0, 0.45, 1), (5.0, 0.4, 1), "early", "earlyn"),
    ("Xe2",  "inv", (8.0, 0.45, 1), (10.0, 0.4, 2), "earlyn", "phi1e"),
    ("Xh1",  "inv", (3.0, 0.45, 1), (7.5, 0.4, 1), "hold", "holdn"),
    ("Xh2",  "inv", (6.0, 0.45, 2), (10.0, 0.4, 3), "holdn", "phi2"),
]

# channel track of each net, 0 the lowest
CLK_LOGIC_TRACKS = {
    "phi2b": 0, "holdfbslow": 1, "holdfb2": 0, "holdfb": 1, "clkn": 2, "clk": 0,
    "clkp": 1, "clkdslow": 0, "clkd": 1, "samplefb": 0, "samplefb1": 1,
    "samplefbslow": 0, "early": 4, "late": 2, "late2": 1, "lateslow": 3, "late0": 1,
}
CLK_DRIVE_TRACKS = {
    "hold": 4, "early": 3, "samplen": 2,
    "holdb1": 0, "holdb2": 1, "earlyb1": 0, "earlyb2": 1, "sample1": 0, "sample2": 1,
    "sampleb1": 0, "earlyn": 0, "holdn": 1,
}

# Inter-band nets: source band, gap in the other band (gap k lies left of
# column k), Metal4 jog row. The driver band's gap 9 lies between the phi1
# and phi1b lines, so no net rises there.
CLK_CROSSINGS = {
    "phi2b":   ("drive", 0, 0),
    "early":   ("logic", 3, 1),
    "hold":    ("logic", 8, 2),
    "samplen": ("logic", 10, 3),
}
CLK_PHI1_GAP = 11           # phi1 drops through the logic band to its resistor


def clk_span(fingers, length):
    return fingers * (length + Mos.SD) + 0.30


def clk_reach(columns):
    """Distance from the centre line to the far edge of one side's drivers."""
    spans = [max(clk_span(n[2], n[1]), clk_span(p[2], p[1])) for _, _, n, p, _, _ in columns]
    return CLK_SPLIT + sum(spans) + CLK_GAP * (len(spans) - 1)


# ----------------------------------------------------------------------------
# Bands
# ----------------------------------------------------------------------------
class ClkBand:
    """One band of columns with its taps, wells and channel tracks."""

    def __init__(self, drawing, cell, plan, tracks):
        self.d, self.cell = drawing, cell
        self.plan = plan
        self.track_of = tracks
        self.spans = {}
        self.columns = []       # (left, right) of each column
        self.lines = []         # Metal3 output lines (x, width)
        self.outputs = {}       # output net: (x, y of the NMOS bar)
        self.p_low = plan["pmos_top"]

    def track(self, net):
        return self.plan["tracks"][self.track_of[net]]

    def reach(self, net, x):
        low, high = self.spans.get(net, (x, x))
        self.spans[net] = (min(low, x), max(high, x))

    def gate(self, mos, index, net):
        """Metal1 riser from a gate landing to its net's track."""
        x, y = mos.gates[index]
        y_track = self.track(net)
        self.d.box(self.cell, "m1", x - 0.13, min(y, y_track) - 0.08, x + 0.13,
                   max(y, y_track) + 0.08)
        self.reach(net, x)
        return x

    def join(self, net, xs):
        """Gate risers of one net in one column, joined on the track by one via."""
        y = self.track(net)
        self.d.box(self.cell, "m1", min(xs) - 0.13, y - 0.13, max(xs) + 0.13, y + 0.13)
        self.d.via(self.cell, (min(xs) + max(xs)) / 2, y, "m1", "m2")

    def sources(self, mos, xs):
        if mos.kind == "n":
            for x in xs:
                self.d.strap(self.cell, x, mos.y, self.plan["ptap"] + 0.5)
        else:
            for x in xs:
                self.d.strap(self.cell, x, mos.y + mos.finger, self.plan["ntap"] + 0.5)

    def bar(self, mos, xs, y, x_line=None, width=0.3):
        """Drain stripes onto a Metal2 bar at y, optionally onto a Metal3 line."""
        rows = max(1, min(4, int((mos.finger - 0.6) / 1.2) + 1))
        height = 0.19 + (rows - 1) * 0.41 + 0.16
        for x in xs:
            self.d.via(self.cell, x, y, "m1", "m2", rows=rows)
        ends = list(xs)
        if max(ends) - min(ends) < 0.3:
            ends += [min(ends) + 0.3]
        if x_line is not None:
            ends += [x_line - width / 2 + 0.15, x_line + width / 2 - 0.15]
            columns = max(1, int((width - 0.1) / 0.41))
            via_rows = max(1, int((height - 0.1) / 0.41))
            self.d.via(self.cell, x_line, y, "m2", "m3", columns=columns, rows=via_rows)
        self.d.box(self.cell, "m2", min(ends) - 0.15, y - height / 2, max(ends) + 0.15,
                   y + height / 2)
        return height

    def column(self, spec, x, x_line=None):
        """One inverter or NOR with its left edge at x; returns its right edge."""
        if spec[1] == "inv":
            return self.inverter(spec, x, x_line)
        return self.nor(spec, x)

    def inverter(self, spec, x, x_line):
        _, _, n_size, p_size, net_in, net_out = spec
        d, cell = self.d, self.cell
        nmos = Mos(d, cell, "n", *n_size, x, self.plan["nmos"], top=True)
        pmos = Mos(d, cell, "p", *p_size, x, self.plan["pmos_top"] - p_size[0], top=False)
        self.sources(nmos, nmos.stripes[0::2])
        self.sources(pmos, pmos.stripes[0::2])

        drains = pmos.stripes[1::2]
        x_out = drains[len(drains) // 2] if net_out in CLK_LINES else drains[0]
        if x_line is not None:
            x_out = x_line
        width = CLK_LINES.get(net_out, 0.3)
        self.output(nmos, nmos.stripes[1::2], pmos, drains, x_out, width, net_out)

        xs = [self.gate(nmos, 0, net_in), self.gate(pmos, 0, net_in)]
        self.join(net_in, xs)
        return max(nmos.right, pmos.right)

    def nor(self, spec, x):
        _, _, n_finger, p_finger, pairs, net_a, net_b, net_out = spec
        d, cell = self.d, self.cell
        nmos = Mos(d, cell, "n", n_finger, 0.45, 2, x, self.plan["nmos"], top=True,
                   groups=[(0, 1), (1, 1)])
        pmos = Mos(d, cell, "p", p_finger, 0.4, 2 * pairs, x, self.plan["pmos_top"] - p_finger,
                   top=False, groups=[(0, pairs), (pairs, pairs)])
        self.sources(nmos, nmos.stripes[0::2])

        # series pair: vdd, mid, out for single fingers, else mid vdd mid out mid
        if pairs == 1:
            self.sources(pmos, [pmos.stripes[0]])
            outs = [pmos.stripes[2]]
        else:
            self.sources(pmos, [pmos.stripes[1]])
            outs = [pmos.stripes[3]]
            self.bar(pmos, pmos.stripes[0::2], pmos.y + 1.0)
        self.output(nmos, [nmos.stripes[1]], pmos, outs, outs[0], 0.3, net_out)

        for index, net in ((0, net_a), (1, net_b)):
            xs = [self.gate(nmos, index, net), self.gate(pmos, index, net)]
            self.join(net, xs)
        return max(nmos.right, pmos.right)

    def output(self, nmos, n_drains, pmos, p_drains, x_out, width, net):
        self.p_low = min(self.p_low, pmos.y)
        y_n = nmos.y + min(nmos.finger / 2, 3.0)
        y_p = pmos.y + pmos.finger / 2
        self.bar(nmos, n_drains, y_n, x_out, width)
        self.bar(pmos, p_drains, y_p, x_out, width)
        top = CLK_HEIGHT if net in CLK_LINES else y_p + 0.3
        self.d.box(self.cell, "m3", x_out - width / 2, y_n - 0.3, x_out + width / 2, top)
        self.lines.append((x_out, width))
        self.outputs[net] = (x_out, y_n)
        if net in self.track_of:
            self.d.via(self.cell, x_out, self.track(net), "m2", "m3")
            self.reach(net, x_out)

    def gap(self, index):
        """x centre of the gap left of column index."""
        if index == 0:
            return self.columns[0][0] - CLK_GAP / 2
        return (self.columns[index - 1][1] + self.columns[index][0]) / 2

    def tracks(self):
        """Metal2 tracks, with a check that nets sharing a track do not meet."""
        used = {}
        for net, (low, high) in self.spans.items():
            y = self.track(net)
            for other, (o_low, o_high) in used.get(y, []):
                if low < o_high + 0.8 and o_low < high + 0.8:
                    raise ValueError(f"tracks of {net} and {other} meet at y {y}")
            used.setdefault(y, []).append((net, (low, high)))
            self.d.box(self.cell, "m2", low - 0.15, y - 0.15, high + 0.15, y + 0.15)

    def wells(self, left, right):
        """Taps, ThickGateOx, NWell and pSD over the band's columns."""
        d, cell, plan = self.d, self.cell, self.plan
        p_low = self.p_low
        width = f"{right - left + 1.0:.3f}u"
        d.place(cell, d.pcell("ptap1", w=width, l="1u"), left - 0.5, plan["ptap"])
        d.place(cell, d.pcell("ntap1", w=width, l="1u"), left - 0.5, plan["ntap"])
        d.box(cell, "tgo", left - 0.62, plan["nmos"] - 0.52, right + 0.62, plan["pmos_top"] + 0.62)
        d.box(cell, "nwell", left - 0.74, p_low - 0.62, right + 0.74, plan["ntap"] + 1.24)
        d.box(cell, "psd", left - 0.18, p_low - 0.40, right + 0.18, plan["pmos_top"] + 0.40)


# ----------------------------------------------------------------------------
# RC band
# ----------------------------------------------------------------------------
class ClkRc:
    """Metal3 drops and Metal4 rows that join the RC band to the logic band."""

    def __init__(self, drawing, cell):
        self.d, self.cell = drawing, cell
        self.drops = []         # (x, low, high, net) on Metal3
        self.spans = []         # (net, y, low, high) on the Metal4 rows

    def drop(self, net, x, y1, y2):
        self.d.vwire(self.cell, "m3", x, y1, y2)
        self.drops.append((x, min(y1, y2), max(y1, y2), net))

    def row(self, net, low, high):
        for y in CLK_RC_JOGS:
            taken = [(a, b) for other, row, a, b in self.spans if row == y and other != net]
            if all(high + 0.8 < a or b + 0.8 < low for a, b in taken):
                self.spans.append((net, y, low, high))
                return y
        raise ValueError(f"no Metal4 row free for {net} from x {low:.2f} to {high:.2f}")

    def link(self, net, points):
        """A drop from each (x, y) to one Metal4 row, joined along it."""
        xs = [x for x, _ in points]
        y_row = self.row(net, min(xs), max(xs))
        for x, y in points:
            self.drop(net, x, y, y_row)
            self.d.via(self.cell, x, y_row, "m3", "m4")
        self.d.hwire(self.cell, "m4", y_row, min(xs), max(xs))

    def check(self):
        for k, (x, low, high, net) in enumerate(self.drops):
            for x_other, o_low, o_high, other in self.drops[k + 1:]:
                if other != net and abs(x - x_other) < 0.8 and low < o_high + 0.5 \
                        and o_low < high + 0.5:
                    raise ValueError(f"drops of {net} and {other} meet at x {x:.2f}")


def clk_resistor(d, cell, length, row, left):
    """A rotated rppd with a Metal3 landing above each end; returns the landings."""
    y_bar = CLK_RES_ROWS[row]
    d.place(cell, d.pcell("rppd", w="0.5u", l=f"{length:.1f}u", b="0"), left, y_bar, rotate=270)
    y_via = y_bar + 0.65
    ends = []
    for x in (left - 0.28, left + length + 0.28):
        d.box(cell, "m1", x - 0.15, y_bar - 0.48, x + 0.15, y_via + 0.15)
        d.via(cell, x, y_via, "m1", "m3")
        ends.append((x, y_via))
    return ends


def clk_capacitor(d, cell, side, x):
    """A cap_cmim with its top plate brought to a Metal3 landing above it."""
    d.place(cell, d.pcell("cmim", w=f"{side:g}u", l=f"{side:g}u"), x, CLK_CAP_Y)
    x_plate = round(x + side / 2, 2)
    d.via(cell, x_plate, CLK_PLATE_Y, "m3", "topm1")
    d.box(cell, "topm1", x_plate - 0.82, CLK_CAP_Y + side - 1.5, x_plate + 0.82,
          CLK_PLATE_Y + 0.82)
    return x_plate, CLK_PLATE_Y


# ----------------------------------------------------------------------------
# Supplies
# ----------------------------------------------------------------------------
def clk_rail(d, cell, y_tap, x_tap, x_bar, bar, low, high):
    """A tap's Metal2 rail from low to high in y, tied along the tap and to a bar."""
    x1, x2 = x_tap
    count = int((x2 - x1 - 1.0) / 2.0) + 1
    for k in range(count):
        d.via(cell, x1 + 0.5 + k * 2.0, y_tap + 0.5, "m1", "m2", columns=2)
    left, right = min(x1, x_bar[0]), max(x2, x_bar[1])
    d.box(cell, "m2", left, low, right, high)
    columns = int((bar - 1.0) / 0.41)
    rows = int((high - low - 0.2) / 0.41)
    d.via(cell, (x_bar[0] + x_bar[1]) / 2, (low + high) / 2, "m2", "m3",
          columns=columns, rows=rows)


def clk_overlay(d, cell, x_rail, x_bar, bar, low, high, blocked):
    """Metal5 over a driver tap's rail, stacked down to it clear of Metal3 lines."""
    y = (low + high) / 2
    left, right = min(x_rail[0], x_bar[0]), max(x_rail[1], x_bar[1])
    d.box(cell, "m5", left, low, right, high)
    x = x_rail[0] + 1.0
    while x < x_rail[1] - 0.5:
        if all(abs(x - x_line) > half + 0.8 for x_line, half in blocked):
            d.via(cell, x, y, "m2", "m5", columns=2, rows=2)
        x += 3.0
    d.via(cell, (x_bar[0] + x_bar[1]) / 2, y, "m3", "m5", columns=int((bar - 1.0) / 0.41),
          rows=int((high - low - 0.2) / 0.41))


# ----------------------------------------------------------------------------
# Cell
# ----------------------------------------------------------------------------
def draw_clkgen(drawing):
    d = drawing
    cell = d.layout.create_cell("pirsh_clkgen")

    # ------------------------------------------------------------------------
    # Logic band
    # ------------------------------------------------------------------------
    logic = ClkBand(d, cell, CLK_LOGIC, CLK_LOGIC_TRACKS)
    x = CLK_LEFT
    for spec in CLK_LOGIC_COLUMNS:
        right = logic.column(spec, x)
        logic.columns.append((x, right))
        x = right + CLK_GAP
    logic_right = logic.columns[-1][1]
    logic.wells(CLK_LEFT, logic_right)

    # ------------------------------------------------------------------------
    # RC band
    # ------------------------------------------------------------------------
    rc = ClkRc(d, cell)
    links = []
    cap_x = CLK_LEFT - 0.4
    for driver, slow, length, side, row, left, gap in CLK_RC:
        (x_in, y_in), (x_out, y_out) = clk_resistor(d, cell, length, row, left)
        plate = clk_capacitor(d, cell, side, cap_x)
        x_gap = logic.gap(gap)
        d.via(cell, x_gap, logic.track(slow), "m2", "m3")
        logic.reach(slow, x_gap)
        links.append((slow, [(x_out, y_out), plate, (x_gap, logic.track(slow))]))
        if driver in logic.outputs:
            links.append((driver, [(x_in, y_in), logic.outputs[driver]]))
        else:
            links.append((driver, [(x_in, y_in)]))       # phi1, joined from the driver band
        cap_x += side + CLK_CAP_GAP
    rc_right = max(cap_x - CLK_CAP_GAP + 0.6, max(left + length + 0.5
                                                    for _, _, length, _, _, left, _ in CLK_RC))
    reach = max(clk_reach(CLK_DRIVE_LEFT), clk_reach(CLK_DRIVE_RIGHT))
    width = math.ceil(max(rc_right + 1.6 + CLK_BAR, 2 * (reach + 1.6 + CLK_BAR)) * 10) / 10

    # ------------------------------------------------------------------------
    # Driver band, phi1 and phi1b at the centre
    # ------------------------------------------------------------------------
    centre = round(width / 2, 2)
    drive = ClkBand(d, cell, CLK_DRIVE, CLK_DRIVE_TRACKS)
    placed = []
    x = centre - CLK_SPLIT
    for k, spec in enumerate(CLK_DRIVE_LEFT):
        (_, n_length, n_fingers), (_, p_length, p_fingers) = spec[2], spec[3]
        left = x - max(clk_span(n_fingers, n_length), clk_span(p_fingers, p_length))
        x_line = centre - CLK_SPLIT - CLK_LINES["phi1"] / 2 if k == 0 else None
        right = drive.column(spec, left, x_line)
        placed.append((left, right))
        x = left - CLK_GAP
    x = centre + CLK_SPLIT
    for k, spec in enumerate(CLK_DRIVE_RIGHT):
        x_line = centre + CLK_SPLIT + CLK_LINES["phi1b"] / 2 if k == 0 else None
        right = drive.column(spec, x, x_line)
        placed.append((x, right))
        x = right + CLK_GAP
    drive.columns = sorted(placed)
    drive_left, drive_right = drive.columns[0][0], drive.columns[-1][1]
    drive.wells(drive_left, drive_right)

    # ------------------------------------------------------------------------
    # Inter-band nets
    # ------------------------------------------------------------------------
    bands = {"logic": logic, "drive": drive}
    risers = []
    crossings = dict(CLK_CROSSINGS, phi1=("drive", CLK_PHI1_GAP, 4))
    for net, (source, gap, row) in crossings.items():
        origin = bands[source]
        target = drive if source == "logic" else logic
        x_from, y_from = origin.outputs[net]
        x_to = target.gap(gap)
        y_jog = CLK_JOGS[row]
        if source == "logic":
            d.box(cell, "m3", x_from - 0.15, y_from, x_from + 0.15, y_jog + 0.15)
        else:
            d.box(cell, "m3", x_from - 0.15, y_jog - 0.15, x_from + 0.15, y_from)
        d.via(cell, x_from, y_jog, "m3", "m4")
        d.via(cell, x_to, y_jog, "m3", "m4")
        d.hwire(cell, "m4", y_jog, x_from, x_to)
        risers.append((x_to if source == "logic" else x_from, 0.15))
        if net == "phi1":
            dict(links)["phi1"].append((x_to, y_jog))
            continue
        y_to = target.track(net)
        d.vwire(cell, "m3", x_to, y_jog, y_to)
        d.via(cell, x_to, y_to, "m2", "m3")
        target.reach(net, x_to)

    # RC nets, each down to a Metal4 row of the RC band and along it
    for net, points in links:
        rc.link(net, points)

    # clk from the bottom edge
    clk_x = logic.gap(4)
    d.box(cell, "m3", clk_x - 0.5, 0.0, clk_x + 0.5, CLK_PIN)
    rc.drop("clk", clk_x, CLK_PIN, logic.track("clk"))
    d.via(cell, clk_x, logic.track("clk"), "m2", "m3")
    logic.reach("clk", clk_x)
    rc.check()

    logic.tracks()
    drive.tracks()

    # ------------------------------------------------------------------------
    # Supplies
    # ------------------------------------------------------------------------
    vdd_bar = (0.0, CLK_BAR)
    vss_bar = (width - CLK_BAR, width)
    top = CLK_DRIVE["ntap"] + 2.3
    for x1, x2 in (vdd_bar, vss_bar):
        d.box(cell, "m3", x1, 0.0, x2, top)
    logic_taps = (CLK_LEFT - 0.5, logic_right + 0.5)
    drive_taps = (drive_left - 0.5, drive_right + 0.5)
    clk_rail(d, cell, CLK_LOGIC["ptap"], logic_taps, vss_bar, CLK_BAR,
             CLK_LOGIC["ptap"] - 0.4, CLK_LOGIC["ptap"] + 1.3)
    clk_rail(d, cell, CLK_LOGIC["ntap"], logic_taps, vdd_bar, CLK_BAR,
             CLK_LOGIC["ntap"] - 0.3, CLK_LOGIC["ntap"] + 1.2)
    clk_rail(d, cell, CLK_DRIVE["ptap"], drive_taps, vss_bar, CLK_BAR,
             CLK_DRIVE["ptap"] - 0.5, CLK_DRIVE["ptap"] + 1.2)
    clk_rail(d, cell, CLK_DRIVE["ntap"], drive_taps, vdd_bar, CLK_BAR,
             CLK_DRIVE["ntap"] - 0.3, top)

    # driver supplies again on Metal5, for the peak currents of the phase edges
    lines = [(x_line, size / 2) for x_line, size in drive.lines if size > 0.3]
    clk_overlay(d, cell, drive_taps, vss_bar, CLK_BAR,
                CLK_DRIVE["ptap"] - 0.1, CLK_DRIVE["ptap"] + 1.5, risers)
    clk_overlay(d, cell, drive_taps, vdd_bar, CLK_BAR,
                CLK_DRIVE["ntap"] - 0.2, top - 0.1, lines)

    # capacitor bottom plates joined onto the vss bar
    d.box(cell, "m5", CLK_LEFT, CLK_CAP_Y + 2.0, vss_bar[1], CLK_CAP_Y + 10.0)
    d.via(cell, (vss_bar[0] + vss_bar[1]) / 2, CLK_CAP_Y + 6.0, "m3", "m5", columns=8, rows=8)

    # ------------------------------------------------------------------------
    # Pins and boundary
    # ------------------------------------------------------------------------
    d.box(cell, "boundary", 0.0, 0.0, width, CLK_HEIGHT)
    d.pin(cell, "m3", "vdd", vdd_bar[0], 0.0, vdd_bar[1], CLK_PIN)
    d.pin(cell, "m3", "vss", vss_bar[0], 0.0, vss_bar[1], CLK_PIN)
    d.pin(cell, "m3", "clk", clk_x - 0.5, 0.0, clk_x + 0.5, CLK_PIN)
    for net, (x_line, _) in drive.outputs.items():
        if net in CLK_LINES:
            half = CLK_LINES[net] / 2
            d.pin(cell, "m3", net, x_line - half, CLK_HEIGHT - CLK_PIN, x_line + half, CLK_HEIGHT)
    return cell


if __name__ == "__main__":
    if len(sys.argv) != 2:
        sys.exit("usage: $PYTHON_EXE layout/pirsh_clkgen.py GDS")
    drawing = Drawing()
    clkgen = draw_clkgen(drawing)
    write(drawing, clkgen, sys.argv[1])
