# ---------------------------------------------------------------------------
# test_fingers.py  finger merge of the extracted core
# ---------------------------------------------------------------------------
import os
import subprocess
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
    assert "C0 d vss 1.5f" in merged and "C1 mid vss 0.25f" in merged
    assert fingers.capacitance(text) == pytest.approx(1.75e-15)


def fringe(text):
    """Added fringe capacitors by (gate, other terminal)."""
    found = {}
    for line in fingers.logical_lines(text):
        tokens = line.split()
        if tokens and tokens[0].startswith("Cf"):
            found[(tokens[1], tokens[2])] = fingers.value(tokens[3])
    return found


def test_dropped_fringe_added_back():
    merged, _ = fingers.merge(CASE.read_text())
    # 0.2 fF/um on the three fingers and the one finger that the merged instances lose
    assert fringe(merged) == {("g1", "d"): pytest.approx(1.5e-15), ("g1", "mid"): pytest.approx(1.5e-15),
                              ("g2", "mid"): pytest.approx(0.5e-15), ("g2", "s"): pytest.approx(0.5e-15)}
    assert fingers.capacitance(merged) == pytest.approx(1.75e-15 + 4.0e-15)


def test_single_finger_gets_no_fringe():
    merged, _ = fingers.merge("X0 d g s vss sg13_lv_nmos l=0.13u w=2.5u\n")
    assert fringe(merged) == {}


def test_different_length_stays_apart():
    text = ("X0 d g s vss sg13_lv_nmos l=0.13u w=1u\n"
            "X1 d g s vss sg13_lv_nmos l=0.26u w=1u\n")
    _, (count, written) = fingers.merge(text)
    assert (count, written) == (2, 2)


def test_other_parameters_kept_and_compared():
    text = ("X0 d g s vss sg13_lv_nmos l=0.13u w=1u trise=0 pre_layout=0\n"
            "X1 d g s vss sg13_lv_nmos l=0.13u w=1u trise=0 pre_layout=0\n")
    merged, _ = fingers.merge(text)
    assert "trise=0" in merged and "pre_layout=1" in merged and "pre_layout=0" not in merged
    with pytest.raises(fingers.NetlistError):
        fingers.merge(text.replace("trise=0 pre_layout=0\nX1", "trise=1 pre_layout=0\nX1"))


def test_fingers_apart_get_the_same_pre_layout():
    text, count = fingers.apart(CASE.read_text())
    assert count == 6
    assert text.count("pre_layout=1") == 6 and fringe(text) == {}


def test_rf_mode_refused():
    with pytest.raises(fingers.NetlistError):
        fingers.merge("X0 d g s vss sg13_lv_nmos l=0.13u w=1u rfmode=1\n")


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


# ---------------------------------------------------------------------------
# Against the kit's model
# ---------------------------------------------------------------------------

DECK = """fingers: gate-drain and gate-source capacitance, merged and apart
.lib cornerMOSlv.lib mos_tt
vg g 0 dc {bias} ac 0
vd d 0 dc 0 ac 1
vs s 0 dc 0
{devices}
.control
ac lin 1 27g 27g
let cgd = imag(i(vg))/(2*pi*27g)
print cgd
.endc
.end
"""


def gate_drain(tmp_path, netlist, bias):
    """Gate-drain capacitance of a netlist of d g s fingers at 27 GHz, by ngspice."""
    root = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.tech" / "ngspice"
    if not (root / ".spiceinit").is_file():
        raise FileNotFoundError(f"no kit ngspice set-up under {root}")
    (tmp_path / ".spiceinit").write_text((root / ".spiceinit").read_text())
    devices = netlist.replace(" vss ", " 0 ").replace("Cf", "cf")
    (tmp_path / "deck.sp").write_text(DECK.format(bias=bias, devices=devices))
    run = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=tmp_path, capture_output=True, text=True,
                         env={**os.environ, "PDK": "ihp-sg13g2"}, timeout=120)
    for line in run.stdout.splitlines():
        if line.startswith("cgd ="):
            return abs(float(line.split("=")[1]))
    raise AssertionError(f"ngspice gave no cgd:\n{run.stdout}\n{run.stderr}")


@pytest.mark.parametrize("bias", [0.0, 1.2])
def test_merged_keeps_the_model_capacitance(tmp_path, bias):
    finger = "d g s vss sg13_lv_nmos l=0.13u w=2.45u ng=1 as=0.4655p ad=0.4693p ps=2.83u pd=2.85u"
    text = "".join(f"X{index} {finger}\n" for index in range(10))
    merged, (count, written) = fingers.merge(text)
    assert (count, written) == (10, 1)
    apart_text, _ = fingers.apart(text)
    separate = gate_drain(tmp_path, apart_text, bias)
    joined = gate_drain(tmp_path, merged, bias)
    assert joined == pytest.approx(separate, rel=0.005)
    bare = gate_drain(tmp_path, "\n".join(line for line in merged.splitlines() if not line.startswith("Cf")), bias)
    assert separate - bare == pytest.approx(2e-16 * 22.05, rel=0.02)
