# ---------------------------------------------------------------------------
# plot_layout.py  PNG of the drawn attenuator core
# ---------------------------------------------------------------------------
"""Writes doc/atten_cells.png from build/layout/atten_cells.gds (make layout).

The long core is cut into rows, read from the top left.
"""
import sys
from pathlib import Path

import klayout.db as db
import klayout.lay as lay

ROOT = Path(__file__).resolve().parents[1]
GDS = ROOT / "build" / "layout" / "atten_cells.gds"
PNG = ROOT / "doc" / "atten_cells.png"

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
]


def folded(layout, rows):
    """The top cell cut into equal lengths, stacked from the input end downwards."""
    top = layout.top_cell()
    box = top.bbox()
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
    plot = folded(layout, rows)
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
    view.set_config("text-visible", "false")
    view.set_config("cell-box-visible", "false")
    view.max_hier()
    view.zoom_box(box.enlarged(2.0, 2.0))

    height = int(width * (box.height() + 4.0) / (box.width() + 4.0)) + 1
    view.save_image(str(PNG), width, height)
    print(f"read {GDS}")
    print(f"wrote {PNG} ({width} x {height} px), {size.width():.1f} x {size.height():.1f} um in {rows} rows")


if __name__ == "__main__":
    main()
