# ============================================================================
# pirsh_cmfb.py   drawn switched-capacitor CMFB
# ============================================================================

import sys

from drawing import Drawing, Mos, write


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


if __name__ == "__main__":
    if len(sys.argv) != 2:
        sys.exit("usage: $PYTHON_EXE layout/pirsh_cmfb.py GDS")
    drawing = Drawing()
    cmfb = draw_cmfb(drawing)
    write(drawing, cmfb, sys.argv[1])
