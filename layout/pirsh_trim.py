# ============================================================================
# pirsh_trim.py   drawn 6-bit trim current DAC
# ============================================================================

import sys

from drawing import Drawing, Mos, write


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


if __name__ == "__main__":
    if len(sys.argv) != 2:
        sys.exit("usage: $PYTHON_EXE layout/pirsh_trim.py GDS")
    drawing = Drawing()
    trim = draw_trim(drawing)
    write(drawing, trim, sys.argv[1])
