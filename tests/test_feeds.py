# ---------------------------------------------------------------------------
# test_feeds.py  committed feed lines against the drawn core's
# ---------------------------------------------------------------------------
import re
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
BUILT = ROOT / "build" / "layout" / "feed_lines.spice"
CORE = ROOT / "spice" / "atten_core.spice"
CASES = Path(__file__).parent / "cases"

FEED = re.compile(r"^(xf\w+)\s+(\S+)\s+(\S+)\s+(\S+)\s+feed\s+r=(\S+)\s+l=(\S+)p\s+c=(\S+)f\s*$", re.I)


class FeedError(Exception):
    pass


def read_feeds(path):
    """{name: (nodes, r, l, c)} of every feed element in a SPICE file."""
    path = Path(path)
    if not path.is_file():
        raise FeedError(f"no feed lines at {path}")
    feeds = {}
    for number, text in enumerate(path.read_text().splitlines(), 1):
        words = text.lower().split()
        if not words or words[0][0] in "*.+" or "feed" not in words:
            continue
        match = FEED.match(text.strip())
        if not match:
            raise FeedError(f"{path.name} line {number}: cannot parse {text!r}")
        name, a, b, vss, r, l, c = match.groups()
        if name in feeds:
            raise FeedError(f"{path.name} line {number}: {name} given twice")
        feeds[name] = ((a, b, vss), float(r), float(l), float(c))
    if not feeds:
        raise FeedError(f"{path.name} holds no feed line")
    return feeds


def differences(committed, built):
    found = [f"{name} missing from the netlist" for name in sorted(set(built) - set(committed))]
    found += [f"{name} not drawn" for name in sorted(set(committed) - set(built))]
    for name in sorted(set(committed) & set(built)):
        if committed[name] != built[name]:
            found.append(f"{name}: netlist {committed[name]}, drawn {built[name]}")
    return found


def test_netlist_matches_drawn_core():
    found = differences(read_feeds(CORE), read_feeds(BUILT))
    assert not found, "; ".join(found)


def test_drifted_case_fails():
    found = differences(read_feeds(CASES / "feeds_drifted.spice"), read_feeds(CASES / "feeds_drawn.spice"))
    assert found == ["xfa2p not drawn",
                     "xfb1p: netlist (('b1p_cell', 'b1p', 'vss'), 0.5, 91.2, 6.5), "
                     "drawn (('b1p_cell', 'b1p', 'vss'), 0.5, 95.3, 6.5)"]


def test_missing_file_fails(tmp_path):
    with pytest.raises(FeedError, match="no feed lines"):
        read_feeds(tmp_path / "feed_lines.spice")


def test_garbled_line_fails(tmp_path):
    path = tmp_path / "feed_lines.spice"
    path.write_text("xfa0p   a0p    a0p_cell   vss  feed  r=0.53  l=81.7  c=6.73f\n")
    with pytest.raises(FeedError, match="cannot parse"):
        read_feeds(path)


def test_empty_file_fails(tmp_path):
    path = tmp_path / "feed_lines.spice"
    path.write_text("* header only\n")
    with pytest.raises(FeedError, match="no feed line"):
        read_feeds(path)


# ---------------------------------------------------------------------------
# Coils and the cells' instance of atten_core
# ---------------------------------------------------------------------------

def core_block(path):
    """(coil lines, atten_fed instance) of atten_core in the core netlist, or of the drawing's copy."""
    path = Path(path)
    if not path.is_file():
        raise FeedError(f"no netlist at {path}")
    text = path.read_text().replace("\n+", " ")
    body = re.search(r"^\.subckt atten_core\b.*?^\.ends", text, re.M | re.S)
    lines = (body.group(0) if body else text).splitlines()
    coils = sorted(" ".join(line.split()) for line in lines if re.match(r"xl\d[pn]\s", line))
    instances = [line.split() for line in lines if line.startswith("xfed ")]
    if len(instances) != 1:
        raise FeedError(f"{path.name}: {len(instances)} instances of atten_fed, one expected")
    return coils, instances[0]


def test_coils_and_instance_match_drawn_core():
    assert core_block(CORE) == core_block(BUILT)


def test_stand_in_coil_fails(tmp_path):
    path = tmp_path / "atten_core.spice"
    text = CORE.read_text()
    path.write_text(text.replace("* cells and feeds\n", "xl5p  b4p   a5p   coil  l=1p\n* cells and feeds\n"))
    assert core_block(path) != core_block(BUILT)
