# ---------------------------------------------------------------------------
# same_drawing.py  two GDS files of the core hold the same shapes
# ---------------------------------------------------------------------------
"""The layout script is run once for each set of the kit's wiring values, and
only its resistance table may follow them. This compares the top cells of two
of its GDS files, flattened, layer by layer, and exits non-zero on any
difference, so a table never describes another drawing than the one that
is extracted.
"""
import sys

import klayout.db as db


def flat_layers(path):
    """{(layer, datatype): merged region} of the flattened top cell."""
    layout = db.Layout()
    layout.read(path)
    tops = layout.top_cells()
    if len(tops) != 1:
        raise ValueError(f"{path}: {len(tops)} top cells, one expected")
    top = tops[0]
    layers = {}
    for index in layout.layer_indexes():
        info = layout.get_info(index)
        region = db.Region(top.begin_shapes_rec(index))
        if not region.is_empty():
            layers[(info.layer, info.datatype)] = region.merged()
    return layout.dbu, layers


def differences(first, second):
    """[(layer, datatype, differing area in um2)] of two GDS files."""
    dbu, one = flat_layers(first)
    other_dbu, two = flat_layers(second)
    if abs(dbu - other_dbu) > 1e-12:
        return [("dbu", dbu, other_dbu)]
    found = []
    for key in sorted(set(one) | set(two)):
        empty = db.Region()
        xor = one.get(key, empty) ^ two.get(key, empty)
        if not xor.is_empty():
            found.append((key[0], key[1], xor.area() * dbu * dbu))
    return found


def main(argv):
    if len(argv) != 3:
        print("usage: same_drawing.py FIRST.gds SECOND.gds", file=sys.stderr)
        return 2
    try:
        found = differences(argv[1], argv[2])
    except (OSError, RuntimeError, ValueError) as error:
        print(f"same_drawing: {error}", file=sys.stderr)
        return 1
    if found:
        for item in found:
            print(f"same_drawing: layer {item[0]}/{item[1]} differs by {item[2]:.4g} um2", file=sys.stderr)
        return 1
    print(f"same_drawing: {argv[1]} and {argv[2]} hold the same shapes")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
