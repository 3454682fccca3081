# ============================================================================
# pirsh_bias.py   drawn branch-current mirror
# ============================================================================

import sys

from drawing import Drawing, Mos, write


# ----------------------------------------------------------------------------
# Floorplan (um, origin at the lower-left corner)
# ----------------------------------------------------------------------------
# Ten columns, each a lower device under its upper device, in the order
# D 1 2 3 0 0 3 2 1 D. Every device is split into two 2 um fingers, one in
# each half, so the four legs share the array's centre. The right half
# mirrors the left one.

BIAS_ORDER   = [None, 1, 2, 3, 0, 0, 3, 2, 1, None]
BIAS_FINGER  = 2.0
BIAS_UPPER_L = 2.0
BIAS_LOWER_L = 8.0

BIAS_X0      = 3.0          # left edge of the first column
BIAS_GAP     = 0.6          # active gap between columns
BIAS_WIDTH   = 99.0
BIAS_HEIGHT  = 14.2
BIAS_PIN     = 2.0          # pin height at the top edge

BIAS_Y_TAP   = 0.4          # active bottoms of the taps and rows
BIAS_Y_LOWER = 2.5
BIAS_Y_UPPER = 6.7
BIAS_Y_TOP   = 11.8

# Metal2 tracks: leg nodes between the rows, drains above the upper gate line
BIAS_LEGS = {
    1:       5.0,
    2:       5.6,
    3:       6.2,
}
BIAS_TRACKS = {
    "ib1":   9.8,
    "ib2":   10.5,
    "ib3":   11.2,
}

# Metal3 columns up to the pins, x centre and pin width
BIAS_PORTS = {
    "vdd":   (1.5,  1.0),
    "ibias": (43.1, 1.0),
    "ib1":   (47.1, 1.0),
    "ib2":   (51.1, 1.0),
    "ib3":   (55.1, 1.0),
    "vss":   (97.0, 1.5),
}
BIAS_NETS = {0: "ibias", 1: "ib1", 2: "ib2", 3: "ib3"}


# ----------------------------------------------------------------------------
# Helpers
# ----------------------------------------------------------------------------
def bias_short(d, cell, mos, y_edge):
    """Tie a dummy's gate landing to both of its stripes in Metal1."""
    y = mos.gate[1]
    d.box(cell, "m1", mos.stripes[0] - 0.08, y - 0.08, mos.stripes[1] + 0.08, y + 0.08)
    for x in mos.stripes:
        d.strap(cell, x, y_edge, y)


def bias_tap(d, cell, y):
    d.place(cell, d.pcell("ptap1", w=f"{BIAS_WIDTH - 2.0:.3f}u", l="1.000u"), 1.0, y)


# ----------------------------------------------------------------------------
# Cell
# ----------------------------------------------------------------------------
def draw_bias(drawing):
    d = drawing
    cell = d.layout.create_cell("pirsh_bias")
    lower_span = BIAS_LOWER_L + Mos.SD + 0.30
    upper_span = BIAS_UPPER_L + Mos.SD + 0.30
    y_tap_low = BIAS_Y_TAP + 0.5
    y_tap_top = BIAS_Y_TOP + 0.5

    # ------------------------------------------------------------------------
    # Columns
    # ------------------------------------------------------------------------
    # In the left half the leg node is the right-hand stripe of both devices
    # and the upper device sits flush with the column's right edge, so the
    # leg is one short Metal1 jump between the rows. The right half mirrors.
    lower_gates, upper_gates, drains, nodes = [], [], {}, {}
    for position, leg in enumerate(BIAS_ORDER):
        x = BIAS_X0 + position * (lower_span + BIAS_GAP)
        left_half = position < len(BIAS_ORDER) // 2
        x_upper = x + lower_span - upper_span if left_half else x
        lower = Mos(d, cell, "n", BIAS_FINGER, BIAS_LOWER_L, 1, x, BIAS_Y_LOWER, top=False)
        upper = Mos(d, cell, "n", BIAS_FINGER, BIAS_UPPER_L, 1, x_upper, BIAS_Y_UPPER, top=True)
        source, node = (0, 1) if left_half else (1, 0)
        drain = upper.stripes[source]

        # leg node between the rows, lower source to the tap
        d.strap(cell, lower.stripes[node], BIAS_Y_LOWER + BIAS_FINGER, BIAS_Y_UPPER)
        d.strap(cell, lower.stripes[source], y_tap_low, BIAS_Y_LOWER)

        if leg is None:
            bias_short(d, cell, lower, BIAS_Y_LOWER)
            bias_short(d, cell, upper, BIAS_Y_UPPER + BIAS_FINGER)
            d.strap(cell, drain, BIAS_Y_UPPER + BIAS_FINGER, y_tap_top)
            continue

        lower_gates.append(lower.gate[0])
        upper_gates.append(upper.gate[0])
        drains.setdefault(BIAS_NETS[leg], []).append(drain)
        nodes.setdefault(leg, []).append(lower.stripes[node])

    # ------------------------------------------------------------------------
    # Leg nodes
    # ------------------------------------------------------------------------
    # Both halves of a leg must meet at the leg node as well, or LVS sees
    # two series pairs in parallel instead of one pair.
    for leg, y in BIAS_LEGS.items():
        d.link(cell, y, nodes[leg])
    d.hwire(cell, "m1", BIAS_LEGS[1], *nodes[0], width=0.16)

    # ------------------------------------------------------------------------
    # Gate lines and drains
    # ------------------------------------------------------------------------
    y_lower_gate = BIAS_Y_LOWER - 0.35
    y_upper_gate = BIAS_Y_UPPER + BIAS_FINGER + 0.35
    x_ibias = BIAS_PORTS["ibias"][0]
    d.link(cell, y_lower_gate, lower_gates, x_ibias)
    d.link(cell, y_upper_gate, upper_gates + drains["ibias"], x_ibias)
    for x in drains["ibias"]:
        d.strap(cell, x, BIAS_Y_UPPER + BIAS_FINGER, y_upper_gate)

    for net, y in BIAS_TRACKS.items():
        for x in drains[net]:
            d.strap(cell, x, BIAS_Y_UPPER + BIAS_FINGER, y)
        d.link(cell, y, drains[net], BIAS_PORTS[net][0])

    # ------------------------------------------------------------------------
    # Taps and thick oxide
    # ------------------------------------------------------------------------
    right = BIAS_X0 + len(BIAS_ORDER) * (lower_span + BIAS_GAP) - BIAS_GAP
    d.box(cell, "tgo", BIAS_X0 - 0.27, BIAS_Y_LOWER - 0.80, right + 0.27,
          BIAS_Y_UPPER + BIAS_FINGER + 0.80)
    bias_tap(d, cell, BIAS_Y_TAP)
    bias_tap(d, cell, BIAS_Y_TOP)
    x_vss = BIAS_PORTS["vss"][0]
    d.via(cell, x_vss, y_tap_low, "m1", "m3")
    d.via(cell, x_vss, y_tap_top, "m1", "m3")

    # ------------------------------------------------------------------------
    # Ports
    # ------------------------------------------------------------------------
    # vdd has no device here; its pin only carries the port to the macro.
    lowest = {"ibias": y_lower_gate, "vss": y_tap_low}
    lowest.update(BIAS_TRACKS)
    for net, y in lowest.items():
        d.riser(cell, BIAS_PORTS[net][0], y, BIAS_HEIGHT)
    for net, (x, width) in BIAS_PORTS.items():
        d.pin(cell, "m3", net, x - width / 2, BIAS_HEIGHT - BIAS_PIN, x + width / 2, BIAS_HEIGHT)

    d.box(cell, "boundary", 0.0, 0.0, BIAS_WIDTH, BIAS_HEIGHT)
    return cell


if __name__ == "__main__":
    if len(sys.argv) != 2:
        sys.exit("usage: $PYTHON_EXE layout/pirsh_bias.py GDS")
    drawing = Drawing()
    bias = draw_bias(drawing)
    write(drawing, bias, sys.argv[1])
