# ---------------------------------------------------------------------------
# test_fingers.py  finger merge of the extracted core
# ---------------------------------------------------------------------------
from pathlib import Path

import pytest

from fenstep import fingers

CASE = Path(__file__).parent / "cases" / "fingers.spice"


def devices(text):
    found = {}
    for line in fingers.logical_lines(text):
        mos = fingers.parse_mos(line)
        if mos:
            name, nodes, model, parameters = mos
            found[tuple(nodes)] = {key: fingers.value(text) for key, text in parameters.items()}
    return found


def test_fingers_of_each_device_merge():
    merged, (count, written) = fingers.merge(CASE.read_text())
    assert (count, written) == (6, 2)
    found = devices(merged)
    upper = found[("d", "g1", "mid", "vss")]
    assert upper["w"] == pytest.approx(10e-6)
    assert upper["ng"] == 4
    assert upper["as"] == pytest.approx(3.6e-12)
    assert upper["ad"] == pytest.approx(2.0e-12)
    assert upper["ps"] == pytest.approx(23.2e-6)
    assert upper["pd"] == pytest.approx(12.0e-6)
    lower = found[("mid", "g2", "s", "vss")]
    assert lower["w"] == pytest.approx(5e-6)
    assert lower["ng"] == 2


def test_other_elements_and_capacitance_kept():
    text = CASE.read_text()
    merged, _ = fingers.merge(text)
    assert "X6 g g1 vss rppd" in merged
    assert fingers.capacitance(merged) == pytest.approx(1.75e-15)
    assert fingers.capacitance(merged) == pytest.approx(fingers.capacitance(text))


def test_different_length_stays_apart():
    text = ("X0 d g s vss sg13_lv_nmos l=0.13u w=1u\n"
            "X1 d g s vss sg13_lv_nmos l=0.26u w=1u\n")
    _, (count, written) = fingers.merge(text)
    assert (count, written) == (2, 2)


def test_other_parameters_kept_and_compared():
    text = ("X0 d g s vss sg13_lv_nmos l=0.13u w=1u pre_layout=0\n"
            "X1 d g s vss sg13_lv_nmos l=0.13u w=1u pre_layout=0\n")
    merged, _ = fingers.merge(text)
    assert "pre_layout=0" in merged
    with pytest.raises(fingers.NetlistError):
        fingers.merge(text.replace("pre_layout=0\nX1", "pre_layout=1\nX1"))


def test_multiplier_refused():
    with pytest.raises(fingers.NetlistError):
        fingers.merge("X0 d g s vss sg13_lv_nmos l=0.13u w=1u m=2\n")


def test_garbled_size_refused():
    with pytest.raises(fingers.NetlistError):
        fingers.merge("X0 d g s vss sg13_lv_nmos l=0.13u w=1x5u\n")


def test_missing_or_empty_netlist_fails(tmp_path):
    out = tmp_path / "merged.spice"
    assert fingers.main(["fingers.py", str(tmp_path / "absent.spice"), str(out)]) == 1
    empty = tmp_path / "empty.spice"
    empty.write_text("C0 a b 1f\n")
    assert fingers.main(["fingers.py", str(empty), str(out)]) == 1


def test_command_writes_merged_file(tmp_path):
    out = tmp_path / "merged.spice"
    assert fingers.main(["fingers.py", str(CASE), str(out)]) == 0
    assert len(devices(out.read_text())) == 2
