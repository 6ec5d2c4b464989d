# ---------------------------------------------------------------------------
# extblock.py  add EXTBlock over rppd bodies in Magic's GDS
# ---------------------------------------------------------------------------
"""Magic writes rppd without EXTBlock (111/0), so the kit's decks see no device.

Every cell that holds PolyRes (128/0) and no EXTBlock gets the layer over its
body and end poly, grown by 0.18 um as Magic does for rsil.
"""
import sys

import klayout.db as db

POLY = (5, 0)
POLYRES = (128, 0)
EXTBLOCK = (111, 0)
GROW_UM = 0.18
SPACE_UM = 0.31


def main(path):
    layout = db.Layout()
    layout.read(path)
    poly = layout.layer(*POLY)
    polyres = layout.layer(*POLYRES)
    extblock = layout.layer(*EXTBLOCK)
    grow = int(round(GROW_UM / layout.dbu))
    space_half = int(round(SPACE_UM / 2 / layout.dbu)) + 1
    fixed = 0
    for cell in layout.each_cell():
        if cell.shapes(polyres).is_empty() or not cell.shapes(extblock).is_empty():
            continue
        region = (db.Region(cell.shapes(poly)) + db.Region(cell.shapes(polyres))).merged().sized(grow)
        cell.shapes(extblock).insert(region)
        fixed += 1
    # Close gaps under the kit's EXTBlock space (EXTB.b) between neighbouring resistors.
    for top in layout.top_cells():
        blocks = db.Region(top.begin_shapes_rec(extblock)).merged()
        closed = blocks.sized(space_half).sized(-space_half) - blocks
        top.shapes(extblock).insert(closed)
    layout.write(path)
    print(f"extblock: {fixed} resistor cells in {path}")


if __name__ == "__main__":
    if len(sys.argv) != 2:
        sys.exit("usage: extblock.py GDS")
    main(sys.argv[1])
