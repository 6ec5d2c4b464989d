# ---------------------------------------------------------------------------
# test_resistance.py  drawn wiring resistance against the budgets
# ---------------------------------------------------------------------------
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
TABLE = ROOT / "build" / "layout" / "resistance.txt"
WIRING_TABLES = {wiring: ROOT / "build" / "layout" / f"resistance_{wiring}.txt" for wiring in ("typical", "low")}
CASES = Path(__file__).parent / "cases"

# architecture budgets at wcs, ohm
LIMITS = {"through": 0.3, "terminal": 1.0}
KINDS = ("through", "terminal", "vss", "pin")


class TableError(Exception):
    pass


def read_table(path):
    """(kind, cell, side, element, ohms) of every row that layout/atten_cells.tcl wrote."""
    path = Path(path)
    if not path.is_file():
        raise TableError(f"no resistance table at {path}")
    rows = []
    for number, text in enumerate(path.read_text().splitlines(), 1):
        text = text.strip()
        if not text or text.startswith("#"):
            continue
        words = text.split()
        # a segment row names its track and the elements at its two ends
        if len(words) == 7 and words[0] == "segment" and words[2] in ("p", "n"):
            words = [words[0], words[1], words[2], f"{words[3]}:{words[4]}-{words[5]}", words[6]]
        if len(words) != 5 or words[0] not in KINDS + ("segment",) or words[2] not in ("p", "n"):
            raise TableError(f"{path.name} line {number}: cannot parse {text!r}")
        try:
            ohms = float(words[4])
        except ValueError:
            raise TableError(f"{path.name} line {number}: no resistance in {text!r}") from None
        if not ohms >= 0.0:
            raise TableError(f"{path.name} line {number}: resistance {ohms} out of range")
        rows.append((words[0], words[1], words[2], words[3], ohms))
    if not rows:
        raise TableError(f"{path.name} holds no rows")
    for kind in LIMITS:
        if not any(row[0] == kind for row in rows):
            raise TableError(f"{path.name} holds no {kind} row")
    return rows


def over_budget(rows):
    return [row for row in rows if row[0] in LIMITS and row[4] > LIMITS[row[0]]]


def check_built(kind):
    over = [row for row in over_budget(read_table(TABLE)) if row[0] == kind]
    assert not over, f"{kind} over {LIMITS[kind]} ohm at wcs: " + "; ".join(
        f"{cell} {side} {element} {ohms:.3f}" for _, cell, side, element, ohms in over)


def test_built_through_paths():
    check_built("through")


@pytest.mark.xfail(strict=True, reason="stack terminals 1.32 to 4.77 ohm at wcs against 1 ohm, "
                   "worst the 1 dB cell's 7-finger shunt stack (st1_4 xpp.x 4.77 ohm)")
def test_built_terminals():
    check_built("terminal")


def test_good_case_passes():
    rows = read_table(CASES / "resistance_good.txt")
    assert len(rows) == 6
    assert over_budget(rows) == []


def test_over_case_fails():
    over = over_budget(read_table(CASES / "resistance_over.txt"))
    assert [(row[0], row[3]) for row in over] == [("through", "xsp"), ("terminal", "xpp.vss")]


def test_garbled_case_fails():
    with pytest.raises(TableError, match="cannot parse"):
        read_table(CASES / "resistance_garbled.txt")


def test_bad_number_fails(tmp_path):
    path = tmp_path / "table.txt"
    path.write_text("through   pi8_0    p  xsp  0.1O\n")
    with pytest.raises(TableError, match="no resistance"):
        read_table(path)


def test_missing_table_fails(tmp_path):
    with pytest.raises(TableError, match="no resistance table"):
        read_table(tmp_path / "absent.txt")


def test_empty_table_fails(tmp_path):
    path = tmp_path / "table.txt"
    path.write_text("# header only\n\n")
    with pytest.raises(TableError, match="no rows"):
        read_table(path)


def test_table_without_terminals_fails(tmp_path):
    path = tmp_path / "table.txt"
    path.write_text("through   pi8_0    p  xsp  0.1\n")
    with pytest.raises(TableError, match="no terminal row"):
        read_table(path)


def test_built_tables_of_each_wiring_set_hold_the_same_rows():
    high = {row[:4]: row[4] for row in read_table(TABLE)}
    typical = {row[:4]: row[4] for row in read_table(WIRING_TABLES["typical"])}
    low = {row[:4]: row[4] for row in read_table(WIRING_TABLES["low"])}
    assert high.keys() == typical.keys() == low.keys()
    # every item is a sum of the kit's sheets and cuts, so its ratio to the high-end value lies between the
    # least and the largest ratio of one layer: via1 to via4 9/20 and 5/20, TopMetal1 18/21 and metal1 85/135
    # (the tables round to 0.1 mohm)
    half = 5e-5
    for key in high:
        assert 9 / 20 * (high[key] - half) - half <= typical[key] <= 18 / 21 * (high[key] + half) + half, key
        assert 5 / 20 * (high[key] - half) - half <= low[key] <= 15 / 21 * (high[key] + half) + half, key
