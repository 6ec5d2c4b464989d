# ---------------------------------------------------------------------------
# test_sections_drawn.py  drawn line sections against their wanted values
# ---------------------------------------------------------------------------
import re
from pathlib import Path

import pytest

from test_feeds import FeedError, read_feeds

ROOT = Path(__file__).resolve().parents[1]
BUILT = ROOT / "build" / "layout"
CORE = ROOT / "spice" / "atten_core.spice"
CASES = Path(__file__).parent / "cases"

HEADER = "# line sections written by layout/atten_cells.tcl"
NUMBER = r"(-?\d+(?:\.\d+)?)"
ROW = re.compile(rf"^xl(\d)" + rf"\s+{NUMBER}" * 10 + r"\s+(coil|line)$")
SECTION_TOLERANCE = 0.10
SIDE_TOLERANCE = 0.05


class SectionError(Exception):
    pass


def read_sections(path):
    """{section: {wanted, total p, total n, kind}} of the layout script's section table."""
    path = Path(path)
    if not path.is_file():
        raise SectionError(f"no section table at {path}")
    lines = [line for line in path.read_text().splitlines() if line.strip()]
    if not lines or not lines[0].startswith(HEADER):
        raise SectionError(f"{path.name} has no header from layout/atten_cells.tcl")
    rows = {}
    for number, line in enumerate(lines[1:], 2):
        match = ROW.match(line.strip())
        if not match:
            raise SectionError(f"{path.name} line {number}: cannot parse {line!r}")
        values = [float(value) for value in match.groups()[1:11]]
        rows[int(match.group(1))] = {"wanted": values[0], "p": values[7], "n": values[8], "kind": match.group(12)}
    if sorted(rows) != list(range(8)):
        raise SectionError(f"{path.name} holds sections {sorted(rows)}, xl0 to xl7 expected")
    return rows


def read_wanted(text):
    """{name: pH} of every .param of the core netlist."""
    values = {}
    for line in text.replace("\n+", " ").splitlines():
        if not line.lower().startswith(".param"):
            continue
        for name, value in re.findall(r"(\w+)\s*=\s*(\S+)", line):
            match = re.fullmatch(r"(\d*\.?\d+)p", value)
            if not match:
                raise SectionError(f"cannot read .param {name}={value}")
            values[name.lower()] = float(match.group(1))
    return values


def section_misses(rows, wanted):
    misses = []
    for index, row in sorted(rows.items()):
        name = f"section_l{index}"
        if name not in wanted:
            misses.append(f"no .param {name}")
            continue
        if row["wanted"] != pytest.approx(wanted[name], abs=0.05):
            misses.append(f"xl{index} drawn for {row['wanted']} pH, netlist wants {wanted[name]} pH")
        for side in "pn":
            if abs(row[side] - wanted[name]) > SECTION_TOLERANCE * wanted[name]:
                misses.append(f"xl{index}{side} {row[side]} pH against {wanted[name]} pH")
    return misses


def side_misses(feeds):
    """Ports whose p and n feeds differ by more than the tolerance, and ports on one side only."""
    misses = []
    feeds = {name[2:]: value for name, value in feeds.items()}
    ports = sorted({name[:-1] for name in feeds})
    for port in ports:
        pair = [feeds.get(f"{port}{side}") for side in "pn"]
        if None in pair:
            misses.append(f"{port} has a feed on one side only")
            continue
        low, high = sorted(item[2] for item in pair)
        if high - low > SIDE_TOLERANCE * high:
            misses.append(f"{port}: p {pair[0][2]} pH, n {pair[1][2]} pH")
    return misses


# ---------------------------------------------------------------------------
# The drawn core
# ---------------------------------------------------------------------------

def test_drawn_sections_meet_their_wanted_inductance():
    misses = section_misses(read_sections(BUILT / "sections.txt"), read_wanted(CORE.read_text()))
    assert not misses, "; ".join(misses)


def test_drawn_feeds_alike_on_both_sides():
    misses = side_misses(read_feeds(BUILT / "feed_lines.spice"))
    assert not misses, "; ".join(misses)


# ---------------------------------------------------------------------------
# Planted cases
# ---------------------------------------------------------------------------

def wanted_of(path):
    return {f"section_l{index}": row["wanted"] for index, row in read_sections(path).items()}


def test_committed_case_passes():
    path = CASES / "sections_drawn.txt"
    assert section_misses(read_sections(path), wanted_of(path)) == []


def test_section_held_above_its_wanted_value_fails():
    path = CASES / "sections_short.txt"
    assert section_misses(read_sections(path), wanted_of(path)) == [
        "xl5p 326.0 pH against 280.0 pH", "xl5n 326.0 pH against 280.0 pH"]


def test_stale_drawing_fails():
    path = CASES / "sections_drawn.txt"
    wanted = wanted_of(path) | {"section_l3": 300.0}
    assert section_misses(read_sections(path), wanted)[0] == "xl3 drawn for 320.0 pH, netlist wants 300.0 pH"


def test_lopsided_output_feeds_fail():
    assert side_misses(read_feeds(CASES / "feeds_lopsided.spice")) == ["b6: p 117.9 pH, n 80.7 pH"]


def test_missing_table_fails(tmp_path):
    with pytest.raises(SectionError, match="no section table"):
        read_sections(tmp_path / "sections.txt")
    with pytest.raises(FeedError):
        read_feeds(tmp_path / "feed_lines.spice")


@pytest.mark.parametrize("damage", ["header", "row", "count"])
def test_garbled_table_fails(tmp_path, damage):
    lines = (CASES / "sections_drawn.txt").read_text().splitlines()
    if damage == "header":
        lines = lines[1:]
    elif damage == "row":
        lines[3] = lines[3].replace("coil", "coiled")
    else:
        lines = lines[:-1]
    path = tmp_path / "sections.txt"
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(SectionError):
        read_sections(path)


def test_unreadable_param_fails():
    with pytest.raises(SectionError):
        read_wanted(".param section_l0=170n\n")
