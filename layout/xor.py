# ============================================================================
# xor.py   layer-by-layer XOR of two GDS files of one top cell
# ============================================================================
# Usage: $PYTHON_EXE layout/xor.py GDS_A GDS_B

import sys

import klayout.db as db


def load(path):
    layout = db.Layout()
    layout.read(path)
    return layout


def layers(layout):
    return {(info.layer, info.datatype)
            for info in (layout.get_info(index) for index in layout.layer_indexes())}


def texts(layout, cell, key):
    found = db.Texts(cell.begin_shapes_rec(layout.layer(*key)))
    return sorted((text.string, text.x, text.y) for text in found.each())


def main(first_path, second_path):
    first, second = load(first_path), load(second_path)
    top_a, top_b = first.top_cell(), second.top_cell()
    if top_a.name != top_b.name:
        sys.exit(f"top cells differ: {top_a.name} and {top_b.name}")
    differ = 0
    for key in sorted(layers(first) | layers(second)):
        shapes_a = db.Region(top_a.begin_shapes_rec(first.layer(*key)))
        shapes_b = db.Region(top_b.begin_shapes_rec(second.layer(*key)))
        xor = shapes_a ^ shapes_b
        labels = texts(first, top_a, key) != texts(second, top_b, key)
        if xor.count() or labels:
            differ += 1
            print(f"{key[0]}/{key[1]}: {xor.count()} shapes, {xor.area() / 1e6:.3f} um2 differ"
                  + (", labels differ" if labels else ""))
    print(f"{top_a.name}: {differ} of {len(layers(first) | layers(second))} layers differ")
    return 1 if differ else 0


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit("usage: xor.py GDS_A GDS_B")
    sys.exit(main(sys.argv[1], sys.argv[2]))
