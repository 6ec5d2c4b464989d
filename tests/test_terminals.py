# ---------------------------------------------------------------------------
# test_terminals.py  drawn terminal resistance in the merged core
# ---------------------------------------------------------------------------
from pathlib import Path

import pytest

from fenstep import terminals
from fenstep.fingers import NetlistError

CASES = Path(__file__).parent / "cases"


def resistors(text):
    found = {}
    for line in text.splitlines():
        tokens = line.split()
        if tokens and tokens[0].startswith("Rt"):
            found[tokens[2]] = (tokens[1], float(tokens[3]))
    return found


def inserted(table=None):
    rows, kinds = terminals.read_table(table or (CASES / "terminals_table.txt").read_text())
    pins = {0: terminals.stack_pins((CASES / "terminals_leaf.spice").read_text(), "att_pi8")}
    return terminals.insert((CASES / "terminals_merged.spice").read_text(), rows, pins)


def test_each_terminal_gets_its_row():
    text, count = inserted()
    assert count == 4
    found = resistors(text)
    # series pins carry half the through path, the shunt's vss pin its path to the local node
    assert found["a0p"][1] == pytest.approx(2.1)
    assert found["b0p"][1] == pytest.approx(3.1)
    assert found["x0_xap"][1] == pytest.approx(4.0)
    assert found["vss"][1] == pytest.approx(6.0)


def test_device_and_its_fringe_move_to_the_split_node():
    text, _ = inserted()
    split = resistors(text)["a0p"][0]
    assert f"X1 {split} x0_xsp_g1" in text
    assert f"CfdX1 x0_xsp_g1 {split}" in text
    assert "C0 a0p vss 1f" in text


def test_missing_row_fails():
    table = (CASES / "terminals_table.txt").read_text().replace("terminal  pi8_0    p  xsp.out    3.0000\n", "")
    with pytest.raises(NetlistError):
        inserted(table)


def test_unused_row_fails():
    table = (CASES / "terminals_table.txt").read_text() + "terminal  pi8_0    p  xpbp.xb    3.0000\n"
    with pytest.raises(NetlistError):
        inserted(table)


@pytest.mark.parametrize("table", ["", "# header only\n", "terminal pi8_0 p xsp.in two\n"])
def test_empty_or_garbled_table_fails(table):
    with pytest.raises(NetlistError):
        terminals.read_table(table)
