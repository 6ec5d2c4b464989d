# ---------------------------------------------------------------------------
# test_same_drawing.py  the layout runs of each wiring set draw the same core
# ---------------------------------------------------------------------------
import importlib.util
from pathlib import Path

import klayout.db as db

ROOT = Path(__file__).resolve().parents[1]
LAYOUT = ROOT / "build" / "layout"

_spec = importlib.util.spec_from_file_location("same_drawing", ROOT / "layout" / "same_drawing.py")
same_drawing = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(same_drawing)


def write_case(path, boxes, child_name="child"):
    """A top cell holding one child cell with the given boxes on metal1 (8/0), as Magic nests its cells."""
    layout = db.Layout()
    layout.dbu = 0.001
    child = layout.create_cell(child_name)
    for box in boxes:
        child.shapes(layout.layer(8, 0)).insert(db.Box(*box))
    top = layout.create_cell("top")
    top.insert(db.CellInstArray(child.cell_index(), db.Trans(0, False, 1000, 0)))
    layout.write(str(path))
    return str(path)


def test_built_wiring_runs_draw_the_same_core():
    for wiring in ("typical", "low"):
        assert same_drawing.differences(str(LAYOUT / "atten_cells.gds"),
                                        str(LAYOUT / wiring / "atten_cells.gds")) == []


def test_same_shapes_under_other_cell_names_pass(tmp_path):
    # the kit's generators name their cells at random, so only the flattened shapes count
    first = write_case(tmp_path / "a.gds", [(0, 0, 500, 200), (400, 0, 900, 200)], "rppd_AAAA")
    second = write_case(tmp_path / "b.gds", [(0, 0, 900, 200)], "rppd_BBBB")
    assert same_drawing.differences(first, second) == []


def test_moved_shape_fails(tmp_path):
    first = write_case(tmp_path / "a.gds", [(0, 0, 500, 200)])
    second = write_case(tmp_path / "b.gds", [(5, 0, 505, 200)])
    found = same_drawing.differences(first, second)
    assert [(layer, datatype) for layer, datatype, _ in found] == [(8, 0)]
    assert abs(found[0][2] - 2 * 0.005 * 0.2) < 1e-9


def test_missing_layer_fails(tmp_path):
    first = write_case(tmp_path / "a.gds", [(0, 0, 500, 200)])
    layout = db.Layout()
    layout.read(first)
    layout.top_cells()[0].shapes(layout.layer(10, 0)).insert(db.Box(0, 0, 100, 100))
    layout.write(str(tmp_path / "b.gds"))
    assert [item[:2] for item in same_drawing.differences(first, str(tmp_path / "b.gds"))] == [(10, 0)]


def test_unreadable_file_exits_non_zero(tmp_path):
    (tmp_path / "bad.gds").write_text("not a GDS file")
    first = write_case(tmp_path / "a.gds", [(0, 0, 500, 200)])
    assert same_drawing.main(["same_drawing.py", first, str(tmp_path / "bad.gds")]) == 1
