# ---------------------------------------------------------------------------
# test_layout.py  one orientation for every drawn switch stack
# ---------------------------------------------------------------------------
from pathlib import Path

import pytest

import klayout.db as db

ROOT = Path(__file__).resolve().parents[1]
GDS = ROOT / "build" / "layout" / "atten_cells.gds"


class LayoutError(Exception):
    pass


def stack_orientations(path):
    """(parent cell, stack cell, rotation in degrees, mirrored) of every swstack placement.

    Each placement is taken as seen from the top cell, so a mirrored parent
    counts against the stacks inside it.
    """
    path = Path(path)
    if not path.is_file():
        raise LayoutError(f"no GDS at {path}")
    layout = db.Layout()
    layout.read(str(path))
    found = []
    for top in layout.top_cells():
        walk = db.RecursiveInstanceIterator(layout, top)
        while not walk.at_end():
            element = walk.current_inst_element()
            target = walk.inst_cell().name
            if "swstack" in target:
                trans = walk.trans() * element.specific_cplx_trans()
                found.append((walk.cell().name, target, round(trans.angle, 6) % 360, trans.is_mirror()))
            walk.next()
    return found


def local_orientations(path):
    """The same for each swstack instance as placed in its own parent cell."""
    layout = db.Layout()
    layout.read(str(path))
    found = []
    for cell in layout.each_cell():
        for instance in cell.each_inst():
            target = layout.cell(instance.cell_index).name
            if "swstack" in target:
                trans = instance.cplx_trans
                found.append((cell.name, target, round(trans.angle, 6) % 360, trans.is_mirror()))
    return found


def check_orientation(path):
    found = stack_orientations(path)
    if not found:
        raise LayoutError(f"no swstack instance in {path}")
    for placements in (found, local_orientations(path)):
        kinds = {(angle, mirror) for _, _, angle, mirror in placements}
        if len(kinds) != 1:
            first = placements[0][2:]
            odd = next(item for item in placements if item[2:] != first)
            raise LayoutError(f"swstack orientations differ: {sorted(kinds)}, for example {odd}")
    return found


# small test layouts
def write_case(path, placements, stack_name="swstack_w1p0_ng2"):
    layout = db.Layout()
    layout.dbu = 0.001
    metal = layout.layer(8, 0)
    stack = layout.create_cell(stack_name)
    stack.shapes(metal).insert(db.Box(0, 0, 2000, 1000))
    top = layout.create_cell("top")
    for angle, mirror, x in placements:
        trans = db.Trans(angle // 90, mirror, x, 0)
        top.insert(db.CellInstArray(stack.cell_index(), trans))
    layout.write(str(path))
    return path


def schematic_stacks():
    """swstack instances that the schematic of atten_cells holds, every leaf counted as often as it is used."""
    count = 0
    for line in (ROOT / "spice" / "atten_cells.spice").read_text().splitlines():
        words = line.split()
        if words and words[0].lower().startswith("x") and words[-1].startswith("att_"):
            leaf = (ROOT / "build" / "xschem" / f"{words[-1]}.spice").read_text()
            count += sum(1 for text in leaf.splitlines()
                         if text.split() and text.split()[0].lower().startswith("x") and " swstack " in f" {text} ")
    return count


def test_built_layout():
    found = check_orientation(GDS)
    assert len(found) == schematic_stacks() > 0


def test_missing_gds_fails(tmp_path):
    with pytest.raises(LayoutError, match="no GDS"):
        check_orientation(tmp_path / "absent.gds")


def test_no_stack_fails(tmp_path):
    path = write_case(tmp_path / "none.gds", [(0, False, 0)], stack_name="plain")
    with pytest.raises(LayoutError, match="no swstack instance"):
        check_orientation(path)


def test_same_orientation_passes(tmp_path):
    path = write_case(tmp_path / "same.gds", [(0, False, 0), (0, False, 5000)])
    assert len(check_orientation(path)) == 2


def test_mirrored_instance_fails(tmp_path):
    path = write_case(tmp_path / "mirrored.gds", [(0, False, 0), (0, True, 5000)])
    with pytest.raises(LayoutError, match="orientations differ"):
        check_orientation(path)


def test_rotated_instance_fails(tmp_path):
    path = write_case(tmp_path / "rotated.gds", [(0, False, 0), (180, False, 5000)])
    with pytest.raises(LayoutError, match="orientations differ"):
        check_orientation(path)


def test_mirrored_parent_fails(tmp_path):
    layout = db.Layout()
    layout.dbu = 0.001
    stack = layout.create_cell("swstack_w1p0_ng2")
    stack.shapes(layout.layer(8, 0)).insert(db.Box(0, 0, 2000, 1000))
    half = layout.create_cell("half")
    half.insert(db.CellInstArray(stack.cell_index(), db.Trans(0, False, 0, 0)))
    top = layout.create_cell("top")
    top.insert(db.CellInstArray(half.cell_index(), db.Trans(0, False, 0, 0)))
    top.insert(db.CellInstArray(half.cell_index(), db.Trans(0, True, 0, 5000)))
    path = tmp_path / "parent.gds"
    layout.write(str(path))
    with pytest.raises(LayoutError, match="orientations differ"):
        check_orientation(path)
