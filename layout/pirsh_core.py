# ============================================================================
# pirsh_core.py   drawn pirsh_core from its four blocks
# ============================================================================

import sys

from drawing import Drawing, block_pins, write
from pirsh_cmfb import draw_cmfb
from pirsh_corebias import draw_corebias
from pirsh_ota import draw_ota
from pirsh_trim import draw_trim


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
    write(drawing, core, sys.argv[1])
