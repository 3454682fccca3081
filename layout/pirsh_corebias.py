# ============================================================================
# pirsh_corebias.py   drawn local bias of the core
# ============================================================================

import sys

from drawing import Drawing, Mos, write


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


if __name__ == "__main__":
    if len(sys.argv) != 2:
        sys.exit("usage: $PYTHON_EXE layout/pirsh_corebias.py GDS")
    drawing = Drawing()
    bias = draw_corebias(drawing)
    write(drawing, bias, sys.argv[1])
