# ---------------------------------------------------------------------------
# test_terminals.py  drawn terminal resistance in the merged core
# ---------------------------------------------------------------------------
from pathlib import Path

import pytest

from fenstep import terminals
from fenstep.fingers import NetlistError

CASES = Path(__file__).parent / "cases"
LIBRARY = """.subckt ptap1 1 2
.param R=262.8 w=0.78e-6 l=0.78e-6
R1 1 2 R=R
.ends ptap1
.subckt Rparasitic 1 2
.param R=0 w=0 l=0 TC1=0.00353 TC2=0
R1 1 2 R=r*res_rpara TC1=TC1 TC2=TC2
.ends Rparasitic
"""


def resistors(text):
    found = {}
    for line in text.splitlines():
        tokens = line.split()
        if tokens and tokens[0].startswith("Rt"):
            found[tokens[2]] = (tokens[1], float(tokens[3]), tokens[4:])
    return found


def inserted(table=None):
    rows, _, _ = terminals.read_table(table or (CASES / "terminals_table.txt").read_text())
    pins = {0: terminals.stack_pins((CASES / "terminals_leaf.spice").read_text(), "att_pi8")}
    lines, count, _ = terminals.insert((CASES / "terminals_merged.spice").read_text(), rows, pins, 3.53e-3)
    return "\n".join(lines), count


def wired(table=None):
    rows, _, segments = terminals.read_table(table or (CASES / "wiring_table.txt").read_text())
    leaf = (CASES / "wiring_leaf.spice").read_text()
    stacks = {0: terminals.stack_pins(leaf, "att_pi8")}
    passives = {0: terminals.leaf_passives(leaf, "att_pi8")}
    text, _, _ = terminals.wire((CASES / "wiring_merged.spice").read_text(), rows, segments, stacks, passives, 3.53e-3)
    return text


def graph(text):
    """{node: [(neighbour, ohms)]} of the inserted resistors."""
    edges = {}
    for line in text.splitlines():
        tokens = line.split()
        if tokens and tokens[0][:2] in ("Rt", "Rw"):
            for a, b in ((tokens[1], tokens[2]), (tokens[2], tokens[1])):
                edges.setdefault(a, []).append((b, float(tokens[3])))
    return edges


def path_ohms(text, start, stop):
    """Resistance along the one path of inserted resistors between two nodes."""
    edges, seen, todo = graph(text), {start}, [(start, 0.0)]
    while todo:
        node, ohms = todo.pop()
        if node == stop:
            return ohms
        for other, value in edges.get(node, []):
            if other not in seen:
                seen.add(other)
                todo.append((other, ohms + value))
    raise AssertionError(f"no path from {start} to {stop}")


def device_node(text, name, net):
    """Node that a device's terminal on a net reaches, split or not."""
    tokens = next(line.split() for line in text.splitlines() if line.split()[:1] == [name])
    return next(token for token in tokens[1:4] if token == net or token.startswith(net + "_"))


def test_each_terminal_gets_its_row():
    text, count = inserted()
    assert count == 4
    found = resistors(text)
    # series pins carry half the through path, the shunt's vss pin its path to the local node
    assert found["a0p"][1] == pytest.approx(2.1)
    assert found["b0p"][1] == pytest.approx(3.1)
    assert found["x0_xap"][1] == pytest.approx(4.0)
    assert found["vss"][1] == pytest.approx(6.0)


def test_every_resistor_follows_temperature():
    found = resistors(inserted()[0])
    assert {tuple(extra) for _, _, extra in found.values()} == {("tc1=0.00353",)}


def test_coefficient_read_from_the_kit_model():
    assert terminals.wiring_coefficient(LIBRARY) == pytest.approx(3.53e-3)
    # the value is read from the library, not assumed
    assert terminals.wiring_coefficient(LIBRARY.replace("TC1=0.00353", "TC1=0.0021")) == pytest.approx(2.1e-3)


@pytest.mark.parametrize("library", ["", LIBRARY.replace("Rparasitic", "Rother"), LIBRARY.replace("TC1=0.00353 ", ""),
                                     LIBRARY.replace("TC1=0.00353", "TC1=0.353")])
def test_missing_or_odd_coefficient_fails(library):
    with pytest.raises(NetlistError):
        terminals.wiring_coefficient(library)


def test_device_and_its_fringe_move_to_the_split_node():
    text, _ = inserted()
    split = resistors(text)["a0p"][0]
    assert f"X1 {split} x0_xsp_g1" in text
    assert f"CfdX1 x0_xsp_g1 {split}" in text
    assert "C0 a0p vss 1f" in text


def test_series_arm_runs_through_its_track():
    text = wired()
    # rppd pin 1.5, track 0.5, rsil pin 1.6
    assert path_ohms(text, device_node(text, "X5", "x0_mp"), device_node(text, "X6", "x0_mp")) == pytest.approx(3.6)
    # rppd pin 1.1 and the line from it to the series element's port
    assert path_ohms(text, device_node(text, "X5", "a0p"), "a0p") == pytest.approx(1.7)
    assert path_ohms(text, device_node(text, "X6", "b0p"), "b0p") == pytest.approx(1.8)


def test_port_and_track_names_stay_where_they_belong():
    text = wired()
    # the series stack reaches its port with no track, its terminal and half the through path
    assert path_ohms(text, device_node(text, "X1", "a0p"), "a0p") == pytest.approx(2.1)
    # the inner track keeps its name at its first element, the shunt stack
    assert path_ohms(text, device_node(text, "X3", "x0_xap"), "x0_xap") == pytest.approx(4.0)
    assert path_ohms(text, device_node(text, "X8", "x0_xap"), "x0_xap") == pytest.approx(1.8 + 0.7 + 0.6)
    assert path_ohms(text, device_node(text, "X7", "x0_xap"), "x0_xap") == pytest.approx(1.7 + 0.6)
    assert path_ohms(text, device_node(text, "X5", "x0_mp"), "x0_mp") == pytest.approx(1.5)
    # extracted capacitance and the DC return stay on the named nodes
    assert "C2 x0_xap vss 3f" in text and "C1 x0_mp vss 2f" in text
    assert "X9 a0p vss vss rppd" in text


def test_every_added_resistor_follows_temperature():
    extras = {tuple(line.split()[4:]) for line in wired().splitlines() if line.split()[:1] and line[:2] in ("Rt", "Rw")}
    assert extras == {("tc1=0.00353",)}


@pytest.mark.parametrize("change", [
    ("pin       pi8_0    p  xrtp.m     1.6000\n", ""),
    ("segment   pi8_0    p  in   xrpap  xcpap  0.2000\n", ""),
    ("segment   pi8_0    p  m    xrsp   xrtp   0.5000\n", "segment   pi8_0    p  m    xrsp   xrbp   0.5000\n"),
    ("pin       pi8_0    p  xcpap.xa   1.8000\n", "pin       pi8_0    p  xcpap.xa   1.8000\npin       pi8_0    p  xcpbp.xb   1.0000\n"),
])
def test_broken_wiring_rows_fail(change):
    table = (CASES / "wiring_table.txt").read_text()
    assert change[0] in table
    with pytest.raises(NetlistError):
        wired(table.replace(change[0], change[1]))


def test_garbled_segment_row_fails():
    with pytest.raises(NetlistError):
        terminals.read_table("terminal pi8_0 p xsp.in 2.0\nsegment pi8_0 p m xrsp 0.5\n")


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


# ---------------------------------------------------------------------------
# Three wiring values in one netlist
# ---------------------------------------------------------------------------

def scaled_table(factor):
    """The wiring case table with every resistance scaled, as the layout script's lower wiring values give."""
    lines = []
    for line in (CASES / "wiring_table.txt").read_text().splitlines():
        words = line.split()
        if words and not line.startswith("#"):
            line = line.rsplit(None, 1)[0] + f" {float(words[-1]) * factor:.4f}"
        lines.append(line)
    return "\n".join(lines) + "\n"


def test_each_resistor_keeps_its_high_value_and_scales():
    text = terminals.combine([wired(scaled_table(factor)) for factor in (1.0, 0.6, 0.4)])
    added = [line.split() for line in text.splitlines() if line[:2] in ("Rt", "Rw")]
    assert added and len(added) == len([line for line in wired().splitlines() if line[:2] in ("Rt", "Rw")])
    for words in added:
        assert words[4] == "tc1=0.00353"
        assert words[5] == "scale={drawn(1," and words[6] == "0.6," and words[7] == "0.4)}"
    # the high-end values are the netlist's own, as the layout script's first table gives them
    high = {line.split()[0]: line.split()[3] for line in wired().splitlines() if line[:2] in ("Rt", "Rw")}
    assert {words[0]: words[3] for words in added} == high


def test_every_other_line_is_kept():
    text = terminals.combine([wired(), wired(), wired()])
    assert [line for line in text.splitlines() if line[:2] not in ("Rt", "Rw")] == \
        [line for line in wired().splitlines() if line[:2] not in ("Rt", "Rw")]


def test_tables_that_give_other_netlists_fail():
    other = wired().replace("X9 a0p vss vss rppd", "X9 a0p b0p vss rppd")
    with pytest.raises(NetlistError, match="different netlists"):
        terminals.combine([wired(), other, wired()])
    with pytest.raises(NetlistError, match="differ in length"):
        terminals.combine([wired(), wired() + "C9 a0p vss 1f\n", wired()])


def test_wiring_values_out_of_order_fail():
    with pytest.raises(NetlistError, match="high >= typical >= low"):
        terminals.combine([wired(scaled_table(0.6)), wired(), wired(scaled_table(0.4))])


def test_two_tables_fail():
    with pytest.raises(NetlistError):
        terminals.combine([wired(), wired()])
