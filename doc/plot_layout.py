# ---------------------------------------------------------------------------
# plot_layout.py  PNG of the drawn attenuator core
# ---------------------------------------------------------------------------
"""Writes doc/atten_cells.png from build/layout/atten_cells.gds (make layout).

The long core is cut into rows, read from the top left. The coil footprints
of build/layout/footprints.txt are drawn as outlines, cut to a band above and
below the cells, with the port names and a 100 um scale bar. A section
with the line alone has its name only.
"""
import sys
from pathlib import Path

import klayout.db as db
import klayout.lay as lay

ROOT = Path(__file__).resolve().parents[1]
GDS = ROOT / "build" / "layout" / "atten_cells.gds"
FOOTPRINTS = ROOT / "build" / "layout" / "footprints.txt"
PNG = ROOT / "doc" / "atten_cells.png"

# plot-only layers: coil footprints, port names, scale bar
FOOTPRINT = (1000, 0)
NAMES = (1001, 0)
SCALE = (1002, 0)
TEXT_LAYERS = [(126, 25), (30, 25)]
BAND_UM = 40.0
BAR_UM = 100.0

# layers shown, bottom to top: (layer, datatype, colour, name, solid)
LAYERS = [
    (1, 0, 0x2E8B57, "Activ", True),
    (5, 0, 0xC03030, "GatPoly", True),
    (128, 0, 0xE08030, "PolyRes", True),
    (8, 0, 0x3060D0, "Metal1", False),
    (10, 0, 0x9050C0, "Metal2", False),
    (30, 0, 0x20A0A0, "Metal3", False),
    (50, 0, 0xB0A020, "Metal4", False),
    (67, 0, 0x808080, "Metal5", False),
    (36, 0, 0xD04080, "MIM", True),
    (126, 0, 0x404040, "TopMetal1", False),
    (1000, 0, 0x000000, "coil footprint", False),
    (1001, 0, 0x000000, "port names", False),
    (1002, 0, 0x000000, "scale", True),
]


def read_footprints(path):
    """(name, pH, side, p centre x, p edge y, n centre x, n edge y) of every coil, in um."""
    if not path.is_file():
        sys.exit(f"no footprint list at {path}; run make layout first")
    rows = []
    for text in path.read_text().splitlines():
        if not text.strip() or text.startswith("#"):
            continue
        words = text.split()
        if len(words) != 9:
            sys.exit(f"cannot read footprint line {text!r}")
        name, ph, _, _, side, xp, yp, xn, yn = words
        rows.append((name, float(ph), float(side), float(xp), float(yp), float(xn), float(yn)))
    if len(rows) != 8:
        sys.exit(f"{len(rows)} coil footprints in {path}, 8 expected")
    return rows


def annotate(layout, top, footprints, box):
    """Footprint outlines, port names and the scale bar, in plot-only layers of the top cell."""
    dbu = layout.dbu
    outline = top.shapes(layout.layer(*FOOTPRINT))
    names = top.shapes(layout.layer(*NAMES))
    for name, ph, side, xp, yp, xn, yn in footprints:
        # a section with the line alone has no footprint
        for centre, bottom in ((xp, yp), (xn, yn - side)) if side > 0 else ():
            square = db.DBox(centre - side / 2, bottom, centre + side / 2, bottom + side)
            for edge in (db.DBox(square.left, square.bottom, square.left + 0.6, square.top),
                         db.DBox(square.right - 0.6, square.bottom, square.right, square.top),
                         db.DBox(square.left, square.bottom, square.right, square.bottom + 0.6),
                         db.DBox(square.left, square.top - 0.6, square.right, square.top)):
                outline.insert(edge.to_itype(dbu))
        names.insert(db.DText(f"{name} {ph:.0f} pH", db.DTrans((xp + xn) / 2, (yp + yn) / 2)).to_itype(dbu))
    for layer, datatype in TEXT_LAYERS:
        for shape in top.shapes(layout.layer(layer, datatype)).each():
            if shape.is_text():
                names.insert(shape.text)
    bar = db.DBox(box.left, box.bottom - BAND_UM + 4.0, box.left + BAR_UM, box.bottom - BAND_UM + 6.0)
    top.shapes(layout.layer(*SCALE)).insert(bar.to_itype(dbu))
    names.insert(db.DText(f"{BAR_UM:.0f} um", db.DTrans(box.left + BAR_UM / 2, bar.top + 3.0)).to_itype(dbu))


def folded(layout, rows, size):
    """The top cell cut into equal lengths, stacked from the input end downwards."""
    top = layout.top_cell()
    band = int(BAND_UM / layout.dbu)
    cells = size.to_itype(layout.dbu)
    box = db.Box(cells.left, cells.bottom - band, cells.right, cells.top + band)
    step = (box.width() + rows - 1) // rows
    gap = int(6.0 / layout.dbu)
    plot = layout.create_cell("plot")
    for row in range(rows):
        piece = db.Box(box.left + row * step, box.bottom, box.left + (row + 1) * step, box.top)
        clipped = layout.clip(top.cell_index(), piece)
        shift = db.Trans(-row * step, -row * (box.height() + gap))
        plot.insert(db.CellInstArray(clipped, shift))
    return plot


def main(width=1400, rows=3):
    if not GDS.is_file():
        sys.exit(f"no GDS at {GDS}; run make layout first")
    layout = db.Layout()
    layout.read(str(GDS))
    size = layout.top_cell().dbbox()
    annotate(layout, layout.top_cell(), read_footprints(FOOTPRINTS), size)
    plot = folded(layout, rows, size)
    box = plot.dbbox()
    staged = GDS.with_name("atten_cells_plot.gds")
    options = db.SaveLayoutOptions()
    options.add_cell(plot.cell_index())
    layout.write(str(staged), options)

    view = lay.LayoutView()
    view.load_layout(str(staged), False)
    view.clear_layers()
    for layer, datatype, colour, name, solid in LAYERS:
        props = lay.LayerPropertiesNode()
        props.source = f"{layer}/{datatype}@1"
        props.name = name
        props.fill_color = colour
        props.frame_color = colour
        props.dither_pattern = 0 if solid else 1
        view.insert_layer(view.end_layers(), props)
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    view.set_config("default-text-size", "3")
    view.set_config("text-color", "#000000")
    view.set_config("cell-box-visible", "false")
    view.max_hier()
    view.zoom_box(box.enlarged(2.0, 2.0))

    height = int(width * (box.height() + 4.0) / (box.width() + 4.0)) + 1
    view.save_image(str(PNG), width, height)
    print(f"read {GDS}")
    print(f"wrote {PNG} ({width} x {height} px), {size.width():.1f} x {size.height():.1f} um in {rows} rows")


if __name__ == "__main__":
    main()
