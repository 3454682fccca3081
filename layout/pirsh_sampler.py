# ============================================================================
# pirsh_sampler.py   drawn bottom-plate sampler with its input TGs
# ============================================================================

import json
import sys

from drawing import Drawing, Mos, db, um, write


# ----------------------------------------------------------------------------
# Input transmission gate, pirsh_tg (um, origin at its lower-left corner)
# ----------------------------------------------------------------------------
# The lower row holds XMnd and XMn in one active, XMwn, and XMwp, XMwc and
# XMwh in one active of their own vdd well. The upper row holds XMpd and XMp
# in one active in the switched well. Only the vss and vdd rails are on
# Metal4, so a second TG can sit beside this one on the same rails.

TG_FINGER_N   = 10.0        # XMn, XMnd
TG_FINGER_P   = 10.0        # XMp, XMpd
TG_FINGER_W   = 8.0         # well switches
TG_LN, TG_LP  = 0.45, 0.40

TG_Y_LOW      = 6.5         # lower row, active bottom
TG_Y_UP       = 20.0        # upper row, active bottom
TG_X_UP       = 0.62        # upper row, active left
TG_XN         = 26.44       # XMnd and XMn active left
TG_XWN        = 39.79       # XMwn active left
TG_XWP        = 42.74       # well-switch PMOS active left

# Metal2 gate tracks (y), fed from Metal3 taps at the left (x)
TG_GATES_LOW  = {"phi1": 2.3, "phi1b": 3.3, "phi1e": 4.3, "phi1eb": 5.3}
TG_GATES_UP   = {"phi1": 17.7, "phi1b": 18.7}
TG_TAPS       = {"phi1": 1.5, "phi1b": 3.0, "phi1e": 4.5, "phi1eb": 6.0}

# Metal2 tracks over the actives (y1, y2)
TG_A_LOW      = (7.2, 9.2)
TG_WELL_LOW   = (9.8, 11.3)
TG_B_LOW      = (9.8, 15.8)
TG_A_UP       = (20.7, 23.7)
TG_B_UP       = (24.8, 29.3)

# Metal3 risers: a from the bottom edge to the upper row, b from the lower
# row out of the top
TG_A_RISERS   = (28.0, 32.0, 36.0)
TG_B_RISERS   = (30.0, 34.0, 38.0)
TG_RISER      = 1.0
TG_WELL_X     = 47.2        # well riser, up to the well tap

TG_VSS_Y      = (0.3, 1.3)  # ptap and its Metal4 rail
TG_VDD_Y      = (15.5, 16.5)
TG_WELL_TAP   = TG_Y_UP + TG_FINGER_P + 0.95     # ntap active bottom
TG_WIDTH      = 48.34
TG_TOP        = TG_WELL_TAP + 1.24


def tg_tie(d, cell, x, track):
    """Stripe at x onto the Metal2 track (y1, y2)."""
    y1, y2 = track
    rows = max(1, int((y2 - y1 - 0.1) / 0.41))
    d.via(cell, x, (y1 + y2) / 2, "m1", "m2", rows=rows)


def tg_gate(d, cell, pad, y):
    """Metal1 drop from a gate landing to the Metal2 gate track at y."""
    x, yl = pad
    d.box(cell, "m1", x - 0.13, min(yl, y) - 0.1, x + 0.13, max(yl, y) + 0.1)
    d.via(cell, x, y, "m1", "m2")


def groups_of(first, count, size=5):
    """Gate strap groups of size fingers from first."""
    return [(first + k, size) for k in range(0, count, size)]


def draw_tg(d):
    cell = d.layout.create_cell("pirsh_tg")

    # ------------------------------------------------------------------------
    # Upper row: XMpd and XMp in the switched well
    # ------------------------------------------------------------------------
    upper = Mos(d, cell, "p", TG_FINGER_P, TG_LP, 60, TG_X_UP, TG_Y_UP, top=False,
                groups=groups_of(0, 20) + groups_of(20, 40))
    b_up = [x for k, x in enumerate(upper.stripes) if k <= 20 or k % 2 == 0]
    a_up = [x for k, x in enumerate(upper.stripes) if k > 20 and k % 2 == 1]
    for x in b_up:
        tg_tie(d, cell, x, TG_B_UP)
    for x in a_up:
        tg_tie(d, cell, x, TG_A_UP)
    for group, pad in enumerate(upper.gates):
        tg_gate(d, cell, pad, TG_GATES_UP["phi1" if group < 4 else "phi1b"])
    d.box(cell, "m2", upper.stripes[0] - 0.3, TG_B_UP[0], upper.stripes[-1] + 0.3, TG_B_UP[1])
    d.box(cell, "m2", a_up[0] - 0.3, TG_A_UP[0], upper.stripes[-1] + 0.3, TG_A_UP[1])

    # the well's own tap along the top, within 20 um of every finger (LU.a)
    d.place(cell, d.pcell("ntap1", w=f"{upper.right - TG_X_UP:.3f}u", l="1u"), TG_X_UP,
            TG_WELL_TAP)
    d.box(cell, "nwell", 0.0, TG_Y_UP - 0.62, TG_WIDTH, TG_TOP)

    # ------------------------------------------------------------------------
    # Lower row: XMnd and XMn, XMwn, and the vdd-well switches
    # ------------------------------------------------------------------------
    lower = Mos(d, cell, "n", TG_FINGER_N, TG_LN, 15, TG_XN, TG_Y_LOW, top=False,
                groups=groups_of(0, 5) + groups_of(5, 10))
    b_low = [x for k, x in enumerate(lower.stripes) if k <= 5 or k % 2 == 1]
    a_low = [x for k, x in enumerate(lower.stripes) if k > 5 and k % 2 == 0]
    for x in b_low:
        tg_tie(d, cell, x, TG_B_LOW)
    for x in a_low:
        tg_tie(d, cell, x, TG_A_LOW)
    tg_gate(d, cell, lower.gates[0], TG_GATES_LOW["phi1b"])
    tg_gate(d, cell, lower.gates[1], TG_GATES_LOW["phi1"])
    tg_gate(d, cell, lower.gates[2], TG_GATES_LOW["phi1"])
    d.box(cell, "m2", lower.stripes[0] - 0.3, TG_B_LOW[0], lower.stripes[-1] + 0.3, TG_B_LOW[1])

    # XMwn: a on the left stripe, well on the right
    wn = Mos(d, cell, "n", TG_FINGER_W, TG_LN, 1, TG_XWN, TG_Y_LOW, top=False)
    tg_tie(d, cell, wn.stripes[0], TG_A_LOW)
    tg_tie(d, cell, wn.stripes[1], TG_WELL_LOW)
    tg_gate(d, cell, wn.gate, TG_GATES_LOW["phi1e"])

    # XMwp (2 fingers), XMwc (3) and XMwh (1): well a well vdd well vdd well
    wp = Mos(d, cell, "p", TG_FINGER_W, TG_LP, 6, TG_XWP, TG_Y_LOW, top=False,
             groups=[(0, 2), (2, 3), (5, 1)])
    for k in (0, 2, 4, 6):
        tg_tie(d, cell, wp.stripes[k], TG_WELL_LOW)
    tg_tie(d, cell, wp.stripes[1], TG_A_LOW)
    tg_gate(d, cell, wp.gates[0], TG_GATES_LOW["phi1eb"])
    tg_gate(d, cell, wp.gates[1], TG_GATES_LOW["phi1"])
    tg_gate(d, cell, wp.gates[2], TG_GATES_LOW["phi1e"])
    d.box(cell, "m2", TG_A_RISERS[0] - 0.6, TG_A_LOW[0], wp.stripes[1] + 0.3, TG_A_LOW[1])
    d.box(cell, "m2", wn.stripes[1] - 0.3, TG_WELL_LOW[0], TG_WELL_X + 0.3, TG_WELL_LOW[1])

    # vdd stripes up to the vdd well's tap
    for k in (3, 5):
        d.strap(cell, wp.stripes[k], TG_Y_LOW + TG_FINGER_W, TG_VDD_Y[0] + 0.5)
    d.place(cell, d.pcell("ntap1", w=f"{wp.right - TG_XWP:.3f}u", l="1u"), TG_XWP, TG_VDD_Y[0])
    d.box(cell, "nwell", TG_XWP - 0.62, TG_Y_LOW - 0.62, wp.right + 0.62, TG_VDD_Y[1] + 0.24)

    # thick oxide over the NMOS of the row
    d.box(cell, "tgo", TG_XN - 0.27, TG_Y_LOW - 0.52, wn.right + 0.27,
          TG_Y_LOW + TG_FINGER_N + 0.52)

    # vss tap under the NMOS
    d.place(cell, d.pcell("ptap1", w=f"{wn.right + 1.0 - TG_XN + 1.5:.3f}u", l="1u"),
            TG_XN - 1.5, TG_VSS_Y[0])

    # ------------------------------------------------------------------------
    # Gate tracks and their Metal3 taps
    # ------------------------------------------------------------------------
    ends = {"phi1": wp.gates[1][0], "phi1b": lower.gates[0][0],
            "phi1e": wp.gates[2][0], "phi1eb": wp.gates[0][0]}
    for name, y in TG_GATES_LOW.items():
        x = TG_TAPS[name]
        d.hwire(cell, "m2", y, x, ends[name], width=0.6)
        d.via(cell, x, y, "m2", "m3")
        d.box(cell, "m3", x - 0.3, 0.0, x + 0.3, y + 0.3)
    for name, y in TG_GATES_UP.items():
        x = TG_TAPS[name]
        right = upper.gates[3 if name == "phi1" else -1][0]
        d.hwire(cell, "m2", y, x, right, width=0.6)
        d.via(cell, x, y, "m2", "m3")
        d.box(cell, "m3", x - 0.3, TG_GATES_LOW[name] + 0.3, x + 0.3, y + 0.3)

    # ------------------------------------------------------------------------
    # Risers
    # ------------------------------------------------------------------------
    half = TG_RISER / 2
    for x in TG_A_RISERS:
        d.box(cell, "m3", x - half, 0.0, x + half, TG_A_UP[1])
        d.via(cell, x, sum(TG_A_LOW) / 2, "m2", "m3", columns=2, rows=4)
        d.via(cell, x, sum(TG_A_UP) / 2, "m2", "m3", columns=2, rows=6)
    for x in TG_B_RISERS:
        d.box(cell, "m3", x - half, TG_B_LOW[0], x + half, TG_TOP)
        d.via(cell, x, sum(TG_B_LOW) / 2, "m2", "m3", columns=2, rows=12)
        d.via(cell, x, sum(TG_B_UP) / 2, "m2", "m3", columns=2, rows=9)

    # well: switch drains up to the well's tap
    d.via(cell, TG_WELL_X, sum(TG_WELL_LOW) / 2, "m2", "m3", rows=3)
    d.box(cell, "m3", TG_WELL_X - 0.3, TG_WELL_LOW[0], TG_WELL_X + 0.3, TG_WELL_TAP + 0.8)
    d.via(cell, TG_WELL_X, TG_WELL_TAP + 0.5, "m1", "m2", columns=2, rows=2)
    d.via(cell, TG_WELL_X, TG_WELL_TAP + 0.5, "m2", "m3", columns=2, rows=2)

    # supply rails in Metal4
    for x in (TG_XN - 0.8, wn.right + 0.3):
        for bottom, top in (("m1", "m2"), ("m2", "m3"), ("m3", "m4")):
            d.via(cell, x, sum(TG_VSS_Y) / 2, bottom, top, columns=2, rows=2)
    for x in (TG_XWP + 1.1, TG_XWP + 3.3):
        for bottom, top in (("m1", "m2"), ("m2", "m3"), ("m3", "m4")):
            d.via(cell, x, sum(TG_VDD_Y) / 2, bottom, top, columns=2, rows=2)
    d.box(cell, "m4", 0.0, TG_VSS_Y[0], TG_WIDTH, TG_VSS_Y[1])
    d.box(cell, "m4", 0.0, TG_VDD_Y[0], TG_WIDTH, TG_VDD_Y[1])
    return cell


# ----------------------------------------------------------------------------
# Floorplan of pirsh_sampler (um, origin at the lower-left corner)
# ----------------------------------------------------------------------------
# One half, p side, is drawn as its own cell and placed twice, the n side
# mirrored about SAM_CENTRE. The devices on the centre line, the pins and
# the phase pins' split onto the bus are drawn in the top cell.
#
#   top edge     vss vdd ... sump   outp   vcm   outn   sumn ...
#   top band     XMe, XMr, XMf in an NMOS and a PMOS row, XMo on the centre
#   array        6 x 6 units of 1 pF, the outer ring dummies on vss
#   TG band      reserved place | Xinp | XMb | Xinn | reserved place
#   phase bus    six Metal2 lines, split at the centre line
#   bottom edge  inp ... phi2 phi1e phi1 phi1b phi1eb phi2b ... inn

SAM_CENTRE    = 135.0
PHASES        = ("phi1", "phi1b", "phi1e", "phi1eb", "phi2", "phi2b")

# phase pins (x from the centre) and their Metal2 bus lines (y)
SAM_PHASE_PIN = {"phi1": -1.0, "phi1b": 1.0, "phi1e": -3.0, "phi1eb": 3.0,
                 "phi2": -5.0, "phi2b": 5.0}
SAM_BUS       = {"phi1": 3.0, "phi1b": 4.2, "phi1e": 5.4, "phi1eb": 6.6,
                 "phi2": 7.8, "phi2b": 9.0}
SAM_BUS_W     = 0.8
SAM_PIN_H     = 2.0

# Metal3 clock verticals up the outer side, Metal5 supply trunks outside them
SAM_CLOCK_X   = {name: 13.0 + 1.6 * k for k, name in enumerate(PHASES)}
SAM_VSS_X     = (1.0, 5.0)
SAM_VDD_X     = (6.5, 10.5)

# TG band, with a place kept free for a second TG outside the first
# The 10 um between the bus and the TGs are kept free for the gated phase
# lines that a second input pair needs.
SAM_TG_X      = SAM_CENTRE - 10.0 - TG_WIDTH
SAM_TG_Y      = 21.0
SAM_SPARE_X   = (SAM_TG_X - 4.0 - TG_WIDTH, SAM_TG_X - 4.0)
SAM_PLATE_Y   = (SAM_TG_Y + TG_TOP + 1.0, SAM_TG_Y + TG_TOP + 3.0)

# capacitor array
SAM_UNIT      = 25.8                    # cap_cmim w = l
SAM_PLATE     = SAM_UNIT + 1.2          # its Metal5 square
SAM_PITCH     = 32.0
SAM_ARRAY_Y   = 66.0                    # Metal5 bottom of row 0
SAM_COLUMNS   = [SAM_CENTRE - 2.5 - SAM_PLATE - (2 - k) * SAM_PITCH for k in range(3)]
SAM_ROWS      = 6
SAM_ARRAY_TOP = SAM_ARRAY_Y + (SAM_ROWS - 1) * SAM_PITCH + SAM_PLATE
SAM_RING_X    = (37.0, 41.0)            # Metal4 vss ring, left side
SAM_RING_LOW  = (SAM_ARRAY_Y - 4.5, SAM_ARRAY_Y - 0.5)

# Cs and Cf units of the p side by (column, row), on one centroid
SAM_PLAN      = {(1, 1): "cs", (1, 4): "cs", (2, 2): "cs", (2, 3): "cs",
                 (2, 1): "cf", (2, 4): "cf", (1, 2): "cf", (1, 3): "cf"}

# channel between the core columns (x)
SAM_CS_LINE   = (102.4, 103.9)          # bottomp, Metal5
SAM_CF_LINE   = (100.8, 101.8)          # platep, Metal4
SAM_CF_EXIT   = (101.5, 103.5)          # platep, Metal5 above the core
SAM_CF_PAD    = (101.3, 104.95)         # Via4 columns of the Cf plates
SAM_SUMP_X    = 71.0                    # sump, TopMetal1 between columns 0 and 1

# top band
SAM_T0        = SAM_ARRAY_TOP + 5.0
SAM_RING_TOP  = (SAM_ARRAY_TOP + 0.5, SAM_T0 + 1.8)
SAM_TOP_PTAP  = SAM_T0 + 0.5
SAM_YN        = SAM_T0 + 5.0            # NMOS row
SAM_TRACKS    = {"phi1e": 11.4, "phi1": 12.4, "phi2": 13.4, "phi2b": 14.4,
                 "phi1b": 15.4, "phi1eb": 16.4}         # above SAM_YN
SAM_YP        = SAM_YN + 18.0           # PMOS row
SAM_N_NEAR    = (0.6, 3.6)              # plate-side track over the NMOS row
SAM_N_FAR     = (5.4, 8.4)
SAM_P_FAR     = (0.6, 3.6)              # over the PMOS row
SAM_P_NEAR    = (6.4, 9.4)
SAM_VDD_TOP   = (SAM_YP + 10.7, SAM_YP + 12.2)
SAM_OUT_Y     = (SAM_YP + 13.0, SAM_YP + 14.0)
SAM_VCM_Y     = (SAM_YP + 14.8, SAM_YP + 15.8)
SAM_TOP       = SAM_YP + 19.0

# top-band columns of the p side (x)
SAM_XMEN      = SAM_SUMP_X - 0.98
SAM_XMEP      = SAM_SUMP_X - 1.71
SAM_VCM_E     = 67.5
SAM_XMRN      = 96.0
SAM_XMFN      = 98.6
SAM_XMRP      = 94.0
SAM_XMFP      = 98.0
SAM_PLATE_X   = 102.5
SAM_VCM_R     = 92.8
SAM_OUTP_X    = 112.5

# top-edge pins, p side and its mirror
SAM_TOP_PINS  = (("sump", "sumn", SAM_SUMP_X), ("outp", "outn", SAM_OUTP_X))


def mirror(x):
    return 2 * SAM_CENTRE - x


def stack(d, cell, x, y, bottom, top, columns=2, rows=2):
    """Via stack from bottom to top, two by two unless told."""
    d.via(cell, x, y, bottom, top, columns=columns, rows=rows)


def device_tracks(d, cell, mos, nets, tracks, reach):
    """Each stripe onto the Metal2 track of its net; each track drawn from its
    stripes to the x values that reach[net] names."""
    spans = {}
    for x, net in zip(mos.stripes, nets):
        y1, y2 = tracks[net]
        tg_tie(d, cell, x, (y1, y2))
        low, high = spans.get(net, (x, x))
        spans[net] = (min(low, x), max(high, x))
    for net, (low, high) in spans.items():
        xs = [low, high] + list(reach.get(net, ()))
        y1, y2 = tracks[net]
        d.box(cell, "m2", min(xs) - 0.3, y1, max(xs) + 0.3, y2)


def riser(d, cell, x, y1, y2, width=1.0):
    d.box(cell, "m3", x - width / 2, y1, x + width / 2, y2)


def land(d, cell, x, track):
    """Via2 from the Metal2 track (y1, y2) onto a Metal3 riser at x."""
    y1, y2 = track
    rows = max(1, int((y2 - y1 - 0.1) / 0.41))
    stack(d, cell, x, (y1 + y2) / 2, "m2", "m3", columns=2, rows=rows)


# ----------------------------------------------------------------------------
# Capacitor array, p half
# ----------------------------------------------------------------------------
def draw_array(d, cell):
    unit = d.pcell("cmim", w=f"{SAM_UNIT}u", l=f"{SAM_UNIT}u")
    for column, x in enumerate(SAM_COLUMNS):
        for row in range(SAM_ROWS):
            y = SAM_ARRAY_Y + row * SAM_PITCH
            d.place(cell, unit, x + 0.6, y + 0.6)
            kind = SAM_PLAN.get((column, row), "dummy")
            xc, yc = x + SAM_PLATE / 2, y + SAM_PLATE / 2
            if kind == "dummy":
                draw_dummy_tie(d, cell, column, row, x, y)
            elif kind == "cs":
                if column == 1:
                    d.box(cell, "m5", x + SAM_PLATE, yc - 2.0, SAM_CS_LINE[0] + 0.2, yc + 2.0)
                else:
                    d.box(cell, "m5", SAM_CS_LINE[1] - 0.2, yc - 2.0, x, yc + 2.0)
            else:
                if column == 1:
                    d.box(cell, "m5", x + SAM_PLATE, yc - 2.0, SAM_CF_LINE[1], yc + 2.0)
                    stack(d, cell, SAM_CF_PAD[0], yc, "m4", "m5", columns=1, rows=8)
                else:
                    d.box(cell, "m5", SAM_CF_PAD[1] - 0.55, yc - 2.0, x, yc + 2.0)
                    stack(d, cell, SAM_CF_PAD[1], yc, "m4", "m5", columns=1, rows=8)
                    d.box(cell, "m4", SAM_CF_LINE[0], yc - 1.6, SAM_CF_PAD[1] + 0.15, yc + 1.6)

    # sump: the core top plates joined across the channels
    core = [SAM_ARRAY_Y + row * SAM_PITCH for row in range(1, 5)]
    for x in SAM_COLUMNS[1:]:
        xc = x + SAM_PLATE / 2
        for y in core[:-1]:
            d.box(cell, "topm1", xc - 2.0, y + SAM_PLATE - 1.5, xc + 2.0, y + SAM_PITCH + 1.5)
    for y in core:
        d.box(cell, "topm1", SAM_COLUMNS[1] + SAM_PLATE - 1.5, y + 3.0,
              SAM_COLUMNS[2] + 1.5, y + 6.0)

    # sump out between columns 0 and 1, up to the top band
    y4 = core[-1]
    d.box(cell, "topm1", SAM_SUMP_X - 1.0, y4 + 20.0, SAM_COLUMNS[1] + 1.5, y4 + 23.0)
    d.box(cell, "topm1", SAM_SUMP_X - 1.0, y4 + 20.0, SAM_SUMP_X + 1.0, SAM_T0 + 3.6)
    stack(d, cell, SAM_SUMP_X, SAM_T0 + 2.8, "m3", "topm1", columns=1, rows=1)

    # bottomp: Metal5 line from row 4 down to the Metal4 line under the array
    top_a = core[-1] + SAM_PLATE / 2 + 2.0
    d.box(cell, "m5", SAM_CS_LINE[0], SAM_PLATE_Y[0], SAM_CS_LINE[1], top_a)
    stack(d, cell, sum(SAM_CS_LINE) / 2, sum(SAM_PLATE_Y) / 2, "m4", "m5", columns=2, rows=3)

    # platep: Metal4 line from row 1 up
    # Above the core it changes to Metal5 to cross the Metal4 vss ring.
    low_b = core[0] + SAM_PLATE / 2 - 2.0
    y_via = y4 + SAM_PLATE + 1.5
    d.box(cell, "m4", SAM_CF_LINE[0], low_b, SAM_CF_LINE[1], y_via + 1.2)
    d.box(cell, "m4", SAM_CF_LINE[0], y_via - 1.2, SAM_CF_EXIT[1], y_via + 1.2)
    stack(d, cell, sum(SAM_CF_EXIT) / 2 + 0.3, y_via, "m4", "m5", columns=2, rows=3)
    d.box(cell, "m5", SAM_CF_EXIT[0], y_via - 1.2, SAM_CF_EXIT[1], SAM_T0 + 3.6)
    stack(d, cell, SAM_PLATE_X, SAM_T0 + 2.8, "m3", "m5", columns=2, rows=2)

    # vss ring in Metal4 under the outer channels, on to the vss trunk
    d.box(cell, "m4", SAM_RING_X[0], SAM_RING_LOW[0], SAM_RING_X[1], SAM_RING_TOP[1])
    d.box(cell, "m4", SAM_VSS_X[0], SAM_RING_LOW[0], SAM_CENTRE, SAM_RING_LOW[1])
    d.box(cell, "m4", SAM_VSS_X[0], SAM_RING_TOP[0], SAM_CENTRE, SAM_RING_TOP[1])
    for y in (sum(SAM_RING_LOW) / 2, sum(SAM_RING_TOP) / 2):
        stack(d, cell, sum(SAM_VSS_X) / 2, y, "m4", "m5", columns=4, rows=4)


def draw_dummy_tie(d, cell, column, row, x, y):
    """Both plates of a dummy onto the Metal4 ring below its outer channel."""
    if column == 0:
        yc = y + SAM_PLATE / 2
        d.box(cell, "m5", x - 3.5, yc - 1.5, x, yc + 1.5)
        stack(d, cell, x - 0.9, yc, "m4", "m5")
        stack(d, cell, x - 2.5, yc, "m5", "topm1")
        d.box(cell, "topm1", x - 3.32, yc - 0.82, x + 1.5, yc + 0.82)
        return
    xc = x + SAM_PLATE / 2
    if row == 0:
        edge, out, sign = y, y - 3.5, -1
    else:
        edge, out, sign = y + SAM_PLATE, y + SAM_PLATE + 3.5, 1
    d.box(cell, "m5", xc - 1.5, min(edge, out), xc + 1.5, max(edge, out))
    stack(d, cell, xc - 0.8, edge + sign * 0.9, "m4", "m5")
    stack(d, cell, xc + 0.6, edge + sign * 2.5, "m5", "topm1")
    d.box(cell, "topm1", xc - 0.22, min(edge - sign * 1.5, edge + sign * 3.32),
          xc + 1.42, max(edge - sign * 1.5, edge + sign * 3.32))


# ----------------------------------------------------------------------------
# Bottom band, p half: TG, bus, rails, bottom-plate line
# ----------------------------------------------------------------------------
def draw_bottom(d, cell, tg):
    d.place(cell, tg, SAM_TG_X, SAM_TG_Y)

    # phase bus, from the clock verticals to the centre line
    for name, y in SAM_BUS.items():
        x = SAM_CLOCK_X[name]
        d.box(cell, "m2", x - 0.4, y - SAM_BUS_W / 2, SAM_CENTRE, y + SAM_BUS_W / 2)
        stack(d, cell, x, y, "m2", "m3", columns=1, rows=1)

    # TG gate taps down to the bus
    for name, x in TG_TAPS.items():
        xg = SAM_TG_X + x
        d.box(cell, "m3", xg - 0.3, SAM_BUS[name] - 0.3, xg + 0.3, SAM_TG_Y + 0.3)
        stack(d, cell, xg, SAM_BUS[name], "m2", "m3", columns=1, rows=1)

    # input: the TG's a risers down to the pin bar on the bottom edge
    for x in TG_A_RISERS:
        riser(d, cell, SAM_TG_X + x, 0.0, SAM_TG_Y + 0.5)
    d.box(cell, "m3", SAM_TG_X + TG_A_RISERS[0] - 0.5, 0.0,
          SAM_TG_X + TG_A_RISERS[-1] + 0.5, SAM_PIN_H)

    # bottom plate: the TG's b risers up to the Metal4 line
    for x in TG_B_RISERS:
        riser(d, cell, SAM_TG_X + x, SAM_TG_Y + TG_TOP - 0.5, SAM_PLATE_Y[1])
        stack(d, cell, SAM_TG_X + x, sum(SAM_PLATE_Y) / 2, "m3", "m4", columns=2, rows=3)
    d.box(cell, "m4", SAM_CS_LINE[0] - 0.5, SAM_PLATE_Y[0], SAM_CENTRE - 2.0, SAM_PLATE_Y[1])

    # supply rails of the TG band on to the trunks
    vss = (SAM_TG_Y + TG_VSS_Y[0], SAM_TG_Y + TG_VSS_Y[1])
    vdd = (SAM_TG_Y + TG_VDD_Y[0], SAM_TG_Y + TG_VDD_Y[1])
    d.box(cell, "m4", SAM_VSS_X[0], vss[0], SAM_CENTRE, vss[1])
    d.box(cell, "m4", SAM_VDD_X[0], vdd[0], SAM_CENTRE, vdd[1])
    stack(d, cell, sum(SAM_VSS_X) / 2, sum(vss) / 2, "m4", "m5", columns=4, rows=1)
    stack(d, cell, sum(SAM_VDD_X) / 2, sum(vdd) / 2, "m4", "m5", columns=4, rows=1)

    # supply trunks
    d.box(cell, "m5", SAM_VSS_X[0], vss[0], SAM_VSS_X[1], SAM_TOP)
    d.box(cell, "m5", SAM_VDD_X[0], vdd[0], SAM_VDD_X[1], SAM_TOP)


# ----------------------------------------------------------------------------
# Top band, p half: XMe, XMr, XMf and the clock lines
# ----------------------------------------------------------------------------
def draw_top(d, cell):
    yn, yp = SAM_YN, SAM_YP
    near_n = (yn + SAM_N_NEAR[0], yn + SAM_N_NEAR[1])
    far_n = (yn + SAM_N_FAR[0], yn + SAM_N_FAR[1])
    far_p = (yp + SAM_P_FAR[0], yp + SAM_P_FAR[1])
    near_p = (yp + SAM_P_NEAR[0], yp + SAM_P_NEAR[1])
    track = {name: yn + dy for name, dy in SAM_TRACKS.items()}

    # clock verticals from the bus, and the gate tracks to the centre line
    for name in PHASES:
        x = SAM_CLOCK_X[name]
        d.box(cell, "m3", x - 0.4, SAM_BUS[name] - 0.4, x + 0.4, track[name] + 0.4)
        stack(d, cell, x, track[name], "m2", "m3", columns=1, rows=1)
        d.box(cell, "m2", x - 0.4, track[name] - 0.3, SAM_CENTRE, track[name] + 0.3)

    # XMen1 and XMep1, sump to vcm
    en = Mos(d, cell, "n", 10.0, TG_LN, 2, SAM_XMEN, yn, top=True)
    ep = Mos(d, cell, "p", 10.0, TG_LP, 4, SAM_XMEP, yp, top=False)
    device_tracks(d, cell, en, ["sump", "vcm", "sump"], {"sump": near_n, "vcm": far_n},
                  {"sump": [SAM_SUMP_X], "vcm": [SAM_VCM_E]})
    device_tracks(d, cell, ep, ["sump", "vcm", "sump", "vcm", "sump"],
                  {"sump": near_p, "vcm": far_p}, {"sump": [SAM_SUMP_X], "vcm": [SAM_VCM_E]})
    tg_gate(d, cell, en.gate, track["phi1e"])
    tg_gate(d, cell, ep.gate, track["phi1eb"])

    # XMrn1, XMfn1, XMrp1, XMfp1 on platep
    rn = Mos(d, cell, "n", 10.0, TG_LN, 2, SAM_XMRN, yn, top=True)
    fn = Mos(d, cell, "n", 10.0, TG_LN, 4, SAM_XMFN, yn, top=True)
    rp = Mos(d, cell, "p", 10.0, TG_LP, 4, SAM_XMRP, yp, top=False)
    fp = Mos(d, cell, "p", 10.0, TG_LP, 16, SAM_XMFP, yp, top=False,
             groups=[(0, 4), (4, 4), (8, 4), (12, 4)])
    device_tracks(d, cell, rn, ["platep", "vcm", "platep"], {"platep": near_n, "vcm": far_n},
                  {"platep": [SAM_PLATE_X], "vcm": [SAM_VCM_R]})
    device_tracks(d, cell, fn, ["platep", "outp"] * 2 + ["platep"],
                  {"platep": near_n, "outp": far_n},
                  {"platep": [SAM_PLATE_X], "outp": [SAM_OUTP_X]})
    device_tracks(d, cell, rp, ["platep", "vcm"] * 2 + ["platep"],
                  {"platep": near_p, "vcm": far_p}, {"platep": [SAM_PLATE_X], "vcm": [SAM_VCM_R]})
    device_tracks(d, cell, fp, ["platep", "outp"] * 8 + ["platep"],
                  {"platep": near_p, "outp": far_p},
                  {"platep": [SAM_PLATE_X], "outp": [SAM_OUTP_X]})
    d.box(cell, "psd", SAM_XMRP - 0.18, yp - 0.4, fp.right + 0.18, yp + 10.4)
    tg_gate(d, cell, rn.gate, track["phi1"])
    tg_gate(d, cell, fn.gate, track["phi2"])
    tg_gate(d, cell, rp.gate, track["phi1b"])
    for pad in fp.gates:
        tg_gate(d, cell, pad, track["phi2b"])

    # risers
    riser(d, cell, SAM_SUMP_X, SAM_T0 + 2.4, SAM_TOP)
    for trk in (near_n, near_p):
        land(d, cell, SAM_SUMP_X, trk)
    riser(d, cell, SAM_PLATE_X, SAM_T0 + 2.4, near_p[1])
    for trk in (near_n, near_p):
        land(d, cell, SAM_PLATE_X, trk)
    for x in (SAM_VCM_E, SAM_VCM_R):
        riser(d, cell, x, far_n[0], SAM_VCM_Y[1])
        land(d, cell, x, far_n)
        land(d, cell, x, far_p)
        stack(d, cell, x, sum(SAM_VCM_Y) / 2, "m3", "m4", columns=2, rows=1)
    riser(d, cell, SAM_OUTP_X, far_n[0], SAM_TOP)
    land(d, cell, SAM_OUTP_X, far_n)
    land(d, cell, SAM_OUTP_X, far_p)
    stack(d, cell, SAM_OUTP_X, sum(SAM_OUT_Y) / 2, "m3", "m4", columns=2, rows=1)

    # Metal4 lines above the PMOS row
    d.box(cell, "m4", SAM_VCM_E - 0.5, SAM_VCM_Y[0], SAM_CENTRE, SAM_VCM_Y[1])
    d.box(cell, "m4", SAM_OUTP_X - 0.5, SAM_OUT_Y[0], SAM_CENTRE - 2.5, SAM_OUT_Y[1])
    d.box(cell, "m4", SAM_VDD_X[0], SAM_VDD_TOP[0], SAM_CENTRE, SAM_VDD_TOP[1])
    stack(d, cell, sum(SAM_VDD_X) / 2, sum(SAM_VDD_TOP) / 2, "m4", "m5", columns=4, rows=2)

    # wells, taps and thick oxide
    left = SAM_XMEP - 0.62
    d.box(cell, "nwell", left, yp - 0.62, SAM_CENTRE, yp + 12.19)
    d.place(cell, d.pcell("ntap1", w=f"{SAM_CENTRE - left - 0.5:.3f}u", l="1u"),
            left + 0.5, yp + 10.95)
    d.box(cell, "tgo", SAM_XMEN - 0.27, yn - 0.52, SAM_CENTRE, yn + 10.52)
    d.box(cell, "tgo", left, yp - 0.62, SAM_CENTRE, yp + 10.62)
    d.place(cell, d.pcell("ptap1", w=f"{SAM_CENTRE - left:.3f}u", l="1u"), left, SAM_TOP_PTAP)
    for x in (left + 1.0, 80.0, 90.0, 108.0, 120.0, 128.0):
        stack(d, cell, x, SAM_TOP_PTAP + 0.5, "m1", "m4")
        stack(d, cell, x, yp + 11.45, "m1", "m4")


def draw_half(d, tg):
    cell = d.layout.create_cell("pirsh_sampler_half")
    draw_array(d, cell)
    draw_bottom(d, cell, tg)
    draw_top(d, cell)
    return cell


# ----------------------------------------------------------------------------
# Centre line: XMb, XMo, the phase pins and their split onto the bus
# ----------------------------------------------------------------------------
def draw_centre(d, top):
    c = SAM_CENTRE

    # phase pins
    # Each pin reaches its bus line through a Metal4 jog that lands on the
    # centre line, so that both halves see the same length from the pin.
    for name, offset in SAM_PHASE_PIN.items():
        x, y = c + offset, SAM_BUS[name]
        riser(d, top, x, 0.0, y + 0.4)
        stack(d, top, x, y, "m3", "m4")
        d.box(top, "m4", min(x, c) - 0.35, y - 0.4, max(x, c) + 0.35, y + 0.4)
        d.via(top, c, y, "m2", "m4", columns=1, rows=2)
        d.box(top, "m3", c - 0.145, y - 0.3, c + 0.145, y + 0.3)
        d.pin(top, "m3", name, x - 0.5, 0.0, x + 0.5, SAM_PIN_H)

    # XMbn and XMbp, bottomp and bottomn alternating
    yb_n, yb_p = SAM_TG_Y + TG_Y_LOW, SAM_TG_Y + TG_Y_UP
    bn = Mos(d, top, "n", 10.0, TG_LN, 4, c - 1.81, yb_n, top=False)
    bp = Mos(d, top, "p", 10.0, TG_LP, 8, c - 3.27, yb_p, top=False, groups=[(0, 4), (4, 4)])
    xp, xn = c - 2.5, c + 2.5
    tracks_n = {"bottomp": (yb_n + 0.7, yb_n + 3.7), "bottomn": (yb_n + 5.0, yb_n + 9.0)}
    tracks_p = {"bottomp": (yb_p + 0.7, yb_p + 3.7), "bottomn": (yb_p + 5.0, yb_p + 9.0)}
    device_tracks(d, top, bn, ["bottomp", "bottomn"] * 2 + ["bottomp"], tracks_n,
                  {"bottomp": [xp], "bottomn": [xn]})
    device_tracks(d, top, bp, ["bottomp", "bottomn"] * 4 + ["bottomp"], tracks_p,
                  {"bottomp": [xp], "bottomn": [xn]})
    for x, net in ((xp, "bottomp"), (xn, "bottomn")):
        riser(d, top, x, tracks_n[net][0], SAM_PLATE_Y[1])
        land(d, top, x, tracks_n[net])
        land(d, top, x, tracks_p[net])
        stack(d, top, x, sum(SAM_PLATE_Y) / 2, "m3", "m4", columns=2, rows=3)

    # gates: phi2 and phi2b tracks fed from both sides of the bus
    for mos, name, y, dx in ((bn, "phi2", yb_n - 1.9, 7.0), (bp, "phi2b", yb_p - 1.8, 8.5)):
        d.box(top, "m2", c - dx - 0.3, y - 0.3, c + dx + 0.3, y + 0.3)
        for pad in mos.gates:
            tg_gate(d, top, pad, y)
        for x in (c - dx, c + dx):
            d.box(top, "m3", x - 0.3, SAM_BUS[name] - 0.3, x + 0.3, y + 0.3)
            stack(d, top, x, SAM_BUS[name], "m2", "m3", columns=1, rows=1)
            stack(d, top, x, y, "m2", "m3", columns=1, rows=1)

    # XMbn's vss tap on the TG band's rail, XMbp's well and tap on vdd
    d.box(top, "tgo", c - 2.08, yb_n - 0.52, c + 2.08, yb_n + 10.52)
    d.place(top, d.pcell("ptap1", w="6u", l="1u"), c - 3.0, SAM_TG_Y + TG_VSS_Y[0])
    for x in (c - 1.5, c + 1.5):
        stack(d, top, x, SAM_TG_Y + sum(TG_VSS_Y) / 2, "m1", "m4")
    d.box(top, "nwell", c - 3.89, yb_p - 0.62, c + 3.89, SAM_TG_Y + TG_TOP)
    d.place(top, d.pcell("ntap1", w="6.54u", l="1u"), c - 3.27, SAM_TG_Y + TG_WELL_TAP)
    stack(d, top, c, SAM_TG_Y + TG_WELL_TAP + 0.5, "m1", "m3")
    riser(d, top, c, SAM_TG_Y + TG_VDD_Y[0], SAM_TG_Y + TG_WELL_TAP + 0.8, width=0.6)
    stack(d, top, c, SAM_TG_Y + sum(TG_VDD_Y) / 2, "m3", "m4", columns=1, rows=2)

    # XMon and XMop, outp and outn
    yn, yp = SAM_YN, SAM_YP
    on = Mos(d, top, "n", 10.0, TG_LN, 2, c - 0.98, yn, top=True)
    op = Mos(d, top, "p", 10.0, TG_LP, 4, c - 1.71, yp, top=False)
    xo, xq = c - 3.0, c + 3.0
    device_tracks(d, top, on, ["outp", "outn", "outp"],
                  {"outp": (yn + SAM_N_NEAR[0], yn + SAM_N_NEAR[1]),
                   "outn": (yn + SAM_N_FAR[0], yn + SAM_N_FAR[1])},
                  {"outp": [xo], "outn": [xq]})
    device_tracks(d, top, op, ["outp", "outn"] * 2 + ["outp"],
                  {"outp": (yp + SAM_P_NEAR[0], yp + SAM_P_NEAR[1]),
                   "outn": (yp + SAM_P_FAR[0], yp + SAM_P_FAR[1])},
                  {"outp": [xo], "outn": [xq]})
    tg_gate(d, top, on.gate, yn + SAM_TRACKS["phi1"])
    tg_gate(d, top, op.gate, yn + SAM_TRACKS["phi1b"])
    riser(d, top, xo, yn + SAM_N_NEAR[0], SAM_OUT_Y[1])
    land(d, top, xo, (yn + SAM_N_NEAR[0], yn + SAM_N_NEAR[1]))
    land(d, top, xo, (yp + SAM_P_NEAR[0], yp + SAM_P_NEAR[1]))
    riser(d, top, xq, yn + SAM_N_FAR[0], SAM_OUT_Y[1])
    land(d, top, xq, (yn + SAM_N_FAR[0], yn + SAM_N_FAR[1]))
    land(d, top, xq, (yp + SAM_P_FAR[0], yp + SAM_P_FAR[1]))
    for x in (xo, xq):
        stack(d, top, x, sum(SAM_OUT_Y) / 2, "m3", "m4", columns=2, rows=1)

    # vcm pin on the centre line
    riser(d, top, c, SAM_VCM_Y[0], SAM_TOP)
    stack(d, top, c, sum(SAM_VCM_Y) / 2, "m3", "m4", columns=2, rows=1)


def draw_sampler(d):
    tg = draw_tg(d)
    half = draw_half(d, tg)
    top = d.layout.create_cell("pirsh_sampler")
    d.place(top, half, 0.0, 0.0)
    d.place(top, half, 2 * SAM_CENTRE, 0.0, mirror_x=True, rotate=180)
    draw_centre(d, top)

    # pins
    c = SAM_CENTRE
    a1, a_low = SAM_TG_X + TG_A_RISERS[0] - 0.5, SAM_TG_X + TG_A_RISERS[-1] + 0.5
    d.pin(top, "m3", "inp", a1, 0.0, a_low, SAM_PIN_H)
    d.pin(top, "m3", "inn", mirror(a_low), 0.0, mirror(a1), SAM_PIN_H)
    for name, other, x in SAM_TOP_PINS:
        d.pin(top, "m3", name, x - 0.5, SAM_TOP - SAM_PIN_H, x + 0.5, SAM_TOP)
        d.pin(top, "m3", other, mirror(x) - 0.5, SAM_TOP - SAM_PIN_H, mirror(x) + 0.5, SAM_TOP)
    d.pin(top, "m3", "vcm", c - 0.5, SAM_TOP - SAM_PIN_H, c + 0.5, SAM_TOP)

    # supplies on Metal3 at the top of their trunks
    for name, (x1, x2) in (("vss", SAM_VSS_X), ("vdd", SAM_VDD_X)):
        for y in (SAM_TOP - 3.0, SAM_TOP - 1.5):
            stack(d, top, (x1 + x2) / 2, y, "m3", "m5", columns=4, rows=1)
        d.pin(top, "m3", name, x1, SAM_TOP - 4.0, x2, SAM_TOP)
    d.box(top, "boundary", 0.0, 0.0, 2 * c, SAM_TOP)

    # the places kept for a second TG must stay empty below Metal4
    for x1, x2 in (SAM_SPARE_X, (mirror(SAM_SPARE_X[1]), mirror(SAM_SPARE_X[0]))):
        box = db.Region(db.Box(um(x1), um(SAM_TG_Y), um(x2), um(SAM_TG_Y + TG_TOP)))
        for layer in ("activ", "poly", "nwell", "m1", "m2", "m3"):
            shapes = db.Region(top.begin_shapes_rec(d.layer(layer)))
            if not (shapes & box).is_empty():
                raise ValueError(f"{layer} in the place kept for a second TG at x {x1:.2f}")
    return top


# ----------------------------------------------------------------------------
# Switched wells, measured from the drawn shapes
# ----------------------------------------------------------------------------
def measure_wells(d, top):
    """Merged NWell area (um2) and perimeter (um) of each TG's switched well."""
    wells = db.Region(top.begin_shapes_rec(d.layer("nwell"))).merged()
    x = SAM_TG_X + TG_WIDTH / 2
    y = SAM_TG_Y + TG_Y_UP + TG_FINGER_P / 2
    found = {}
    for instance, xc in (("xinp", x), ("xinn", mirror(x))):
        probe = db.Region(db.Box(um(xc) - 5, um(y) - 5, um(xc) + 5, um(y) + 5))
        hit = wells.interacting(probe)
        if hit.count() != 1:
            raise ValueError(f"{instance}: {hit.count()} NWell pieces at its PMOS")
        polygon = next(iter(hit.each()))
        found[instance] = {
            "instance": instance,
            "net": f"{instance}_well",
            "area_um2": round(polygon.area() * 1e-6, 3),
            "perimeter_um": round(polygon.perimeter() * 1e-3, 3),
        }
    return found


if __name__ == "__main__":
    if len(sys.argv) != 2 or not sys.argv[1].endswith(".gds"):
        sys.exit("usage: $PYTHON_EXE layout/pirsh_sampler.py GDS")
    drawing = Drawing()
    sampler = draw_sampler(drawing)
    write(drawing, sampler, sys.argv[1])
    wells = measure_wells(drawing, sampler)
    path = sys.argv[1][:-len(".gds")] + "_wells.json"
    with open(path, "w") as handle:
        json.dump(wells, handle, indent=2)
        handle.write("\n")
    for instance, well in wells.items():
        print(f"{instance} well: {well['area_um2']:.1f} um2, {well['perimeter_um']:.1f} um "
              f"perimeter, written to {path}")
