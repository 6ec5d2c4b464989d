# ---------------------------------------------------------------------------
# test_sections.py  section cascade, corner copies, core codes, stacks
# ---------------------------------------------------------------------------
import importlib.util
import math
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
CASE = ROOT / "tests" / "cases" / "sections_cell.spice"


def load(name):
    spec = importlib.util.spec_from_file_location(f"{name}_bench", ROOT / "benches" / f"{name}.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


sections = load("sections")
taus = load("taus")
POINTS = len(sections.FREQUENCY)


def pad(loss_db, phase_deg=0.0):
    """Matched 2-port of a given loss and phase, rows S11, S12, S21, S22."""
    through = 10 ** (-loss_db / 20) * np.exp(1j * np.radians(phase_deg)) * np.ones(POINTS)
    zero = np.zeros(POINTS, dtype=complex)
    return np.array([zero, through, through, zero])


# ---------------------------------------------------------------------------
# Cascade
# ---------------------------------------------------------------------------

def test_abcd_round_trip_of_a_mismatched_two_port():
    s = np.array([np.full(POINTS, 0.2 + 0.1j), np.full(POINTS, 0.7 - 0.2j),
                  np.full(POINTS, 0.7 - 0.2j), np.full(POINTS, -0.1 + 0.05j)])
    assert np.allclose(sections.abcd_to_s(sections.s_to_abcd(s)), s)


def test_coil_pair_reflects_as_a_series_impedance():
    inductance = 200e-12
    line = sections.in_section({"ref": pad(0.0), "att": pad(0.0)}, (inductance, 0.0))
    omega = 2 * np.pi * sections.FREQUENCY
    impedance = 2 * (1j * omega * inductance + 2 * np.pi * 27e9 * inductance / 12)
    assert np.allclose(line["ref"][0], impedance / (impedance + 200))


def test_weight_loss_and_phase_of_matched_pads_in_a_section():
    figures = sections.section_figures({"ref": pad(3.2), "att": pad(11.2, 2.0)}, (0.0, 0.0))
    assert figures["weight_db"] == pytest.approx(8.0)
    assert figures["loss_ref_db"] == pytest.approx(3.2)
    assert figures["dphase_deg"] == pytest.approx(2.0)
    assert figures["gamma_ref"] == pytest.approx(0.0, abs=1e-12)


def test_states_swapped_give_a_negative_weight():
    figures = sections.section_figures({"ref": pad(11.2), "att": pad(3.2)}, (0.0, 0.0))
    assert figures["weight_db"] == pytest.approx(-8.0)


def test_feed_lines_of_every_port_and_a_missing_one_fails():
    text = (ROOT / "spice" / "atten_core.spice").read_text()
    feeds = sections.feed_lines(text)
    assert len(feeds) == 28 and all(word.split("=")[0] in ("r", "l", "c") for word in feeds["a0p"])
    cut = "\n".join(line for line in text.splitlines() if not line.startswith("xfb3n"))
    with pytest.raises(sections.SectionError):
        sections.feed_lines(cut)
    with pytest.raises(sections.SectionError):
        sections.feed_lines("")


# ---------------------------------------------------------------------------
# Core codes
# ---------------------------------------------------------------------------

KINDS = ["pi8", "t4", "st05", "t2", "st1", "pi8", "pi8"]


def ideal_line(scale=1.0):
    weights = (8.0, 4.0, 0.5, 2.0, 1.0, 8.0, 8.0)
    positions = [{"base": {"ref": pad(1.0), "att": pad(1.0 + scale * weight)}, "derivative": {}}
                 for weight in weights]
    return sections.chain_figures(sections.chain_states(positions, KINDS, [], [], [0.0] * 8))


def test_ideal_weights_give_no_gain_error():
    figures = ideal_line()
    assert np.abs(figures["rms_gain_error_db"]).max() == pytest.approx(0.0, abs=1e-9)
    assert figures["ref_loss_db"] == pytest.approx(7.0)
    assert np.abs(figures["rms_phase_deg"]).max() == pytest.approx(0.0, abs=1e-9)
    assert figures["min_step_db"] == pytest.approx(0.5)


def test_doubled_weights_are_caught_and_the_code_order_holds():
    figures = ideal_line(2.0)
    # code k reads 0.5 k dB heavy, so the RMS over codes 1 to 63 is 0.5 sqrt(mean k^2)
    expected = 0.5 * math.sqrt(np.mean(np.arange(1, 64) ** 2))
    assert figures["rms_gain_error_db"].max() == pytest.approx(expected)
    assert figures["min_step_db"] == pytest.approx(1.0)


def line_states(scale, phase_deg=0.0):
    weights = (8.0, 4.0, 0.5, 2.0, 1.0, 8.0, 8.0)
    positions = [{"base": {"ref": pad(1.0), "att": pad(1.0 + scale * weight, phase_deg)}, "derivative": {}}
                 for weight in weights]
    return sections.chain_states(positions, KINDS, [], [], [0.0] * 8)


def test_gain_weight_and_step_floor_of_the_chain_residuals():
    states = line_states(1.1)
    plain = sections.chain_residuals(states)
    weighted = sections.chain_residuals(states, 0.25)
    frequencies = len(sections.FREQUENCY)
    assert weighted[:frequencies] == pytest.approx(0.25 * plain[:frequencies])
    assert weighted[frequencies:] == pytest.approx(plain[frequencies:])
    # the smallest step is 0.55 dB, 0.15 dB under a floor of 0.7 dB and none under 0.5 dB
    assert sections.chain_residuals(states, step_floor=0.7)[frequencies] == pytest.approx(0.15 / 0.05)
    assert sections.chain_residuals(states, step_floor=0.5)[frequencies] == pytest.approx(0.0)
    assert len(sections.chain_residuals(states, step_floor=0.5)) == len(plain) + 1


def test_phase_weight_of_the_chain_residuals():
    # each cell leads by 2 degrees in its attenuating state
    states = line_states(1.1, 2.0)
    plain = sections.chain_residuals(states)
    weighted = sections.chain_residuals(states, phase_weight=3.0)
    frequencies = len(sections.FREQUENCY)
    phase = slice(frequencies, 2 * frequencies)
    assert plain[phase].min() > 1.0
    assert weighted[phase] == pytest.approx(3.0 * plain[phase])
    assert weighted[:frequencies] == pytest.approx(plain[:frequencies])
    assert weighted[2 * frequencies:] == pytest.approx(plain[2 * frequencies:])


def test_corner_weights_name_a_run_folder():
    records = [{"corner": "tt"}, {"corner": "slow_hot"}]
    assert sections.corner_weights(["slow_hot=3"], records, "--phase-weight") == {"slow_hot": 3.0}
    with pytest.raises(sections.SectionError, match="--phase-weight names nokit_hot"):
        sections.corner_weights(["nokit_hot=2"], records, "--phase-weight")


# ---------------------------------------------------------------------------
# Netlist split and sized devices
# ---------------------------------------------------------------------------

def test_sized_devices_of_a_shunt_cell():
    elements = sections.core_elements(CASE.read_text())
    found = sections.sized_devices(elements, 0, "st05")
    assert sorted(found.values()) == [("Cp", "n"), ("Cp", "p"), ("Rp", "n"), ("Rp", "p")]
    feeds = {f"{end}0{side}": ["r=0.4", "l=70p", "c=5f"] for end in "ab" for side in "pn"}
    lines = sections.fixture("t", 0, elements, {index: 1.05 for index in found}, feeds)
    assert any("l=2.1945u" in line and "rppd" in line for line in lines)
    assert any("l=3.8325u w=3.8325u" in line for line in lines)
    assert "rtta1p t_ta1p 0 50" in lines
    assert "xtfap t_ip t_cap 0 feed r=0.4 l=70p c=5f" in lines
    assert "Rt1_t t_vss_t1 0 2.5" in lines
    assert any(line.startswith("X2_t ") and " t_vss_t1 0 sg13_lv_nmos" in line for line in lines)


def test_missing_sized_device_fails():
    elements = [tokens for tokens in sections.core_elements(CASE.read_text()) if tokens[0] != "X10"]
    with pytest.raises(sections.SectionError):
        sections.sized_devices(elements, 0, "st05")


def test_missing_run_fails(tmp_path):
    with pytest.raises(sections.SectionError):
        sections.load([tmp_path])


# ---------------------------------------------------------------------------
# Stack constants
# ---------------------------------------------------------------------------

def test_stack_nodes_of_the_p_half():
    gates, inner = taus.stack_nodes(CASE.read_text())
    assert gates == {"x0_xpp_g1": "ctl0", "x0_xpp_g2": "ctl0"}
    assert inner == ["x0_xpp_mid"]


def test_node_constant_of_a_known_rc(tmp_path):
    resistance, capacitance = 4e3, 150e-15
    omega = 2 * math.pi * taus.FREQUENCY
    impedance = resistance / (1 + 1j * omega * resistance * capacitance)
    path = tmp_path / "b0_0.txt"
    path.write_text(f"{taus.FREQUENCY:g} {impedance.real:.10g} {impedance.imag:.10g}\n")
    assert taus.node_constant(path) == pytest.approx(resistance * capacitance, rel=1e-4)


def test_garbled_or_missing_record_fails(tmp_path):
    path = tmp_path / "b0_0.txt"
    path.write_text("10e6 1e3\n")
    with pytest.raises(taus.BenchError):
        taus.node_constant(path)
    with pytest.raises(taus.BenchError):
        taus.node_constant(tmp_path / "none.txt")


# ---------------------------------------------------------------------------
# Corner copies
# ---------------------------------------------------------------------------

def recorded(states):
    return {state: [[[value.real, value.imag] for value in column] for column in columns]
            for state, columns in states.items()}


def corner_record(skip=None):
    copies = {"r_track": pad(11.2), "r_fixed": pad(11.56), "c_mos": pad(11.0, 1.5), "c_mim": None}
    fixtures = [{"position": 0, "parameter": None, "corner": None, "s": recorded({"ref": pad(3.2), "att": pad(11.2)})},
                {"position": 0, "parameter": "pi8.Rs", "corner": None, "s": recorded({"ref": pad(3.0), "att": pad(11.0)})}]
    for corner, att in copies.items():
        if corner == skip:
            continue
        item = {"position": 0, "parameter": None, "corner": corner}
        if att is None:
            item["absent"] = True
        else:
            item["s"] = recorded({"ref": pad(3.2), "att": att})
        fixtures.append(item)
    return {"corner": "tt", "kinds": ["pi8"], "step": 0.05, "corner_step": 0.1, "fixtures": fixtures}


def test_corner_changes_of_known_pads():
    rows = sections.sensitivities(corner_record(), [0.0] * 8)
    found = {row[2]: row for row in rows}
    assert found["r_track"][3] == pytest.approx(0.0, abs=1e-9)
    assert found["r_fixed"][3] == pytest.approx(0.36)
    assert found["r_fixed"][4] == pytest.approx(0.36)
    assert found["c_mos"][3] == pytest.approx(-0.2)
    assert found["c_mos"][5] == pytest.approx(1.5)
    assert found["c_mim"][3:] == (0.0, 0.0, 0.0, False)
    table, figures = sections.sensitivity_report(rows)
    assert "pi8_dw_r_fixed_db = 0.36" in figures
    assert "pi8_dph_c_mos_deg = 1.5" in figures
    assert any(line.endswith("no cap_cmim") for line in table)


def test_corner_copies_stay_out_of_the_search():
    positions = sections.model(corner_record())
    assert sorted(positions[0]["derivative"]) == ["pi8.Rs"]


def test_missing_corner_copy_fails():
    with pytest.raises(sections.SectionError):
        sections.sensitivities(corner_record(skip="r_fixed"), [0.0] * 8)
    record = corner_record()
    record["fixtures"] = record["fixtures"][1:]
    with pytest.raises(sections.SectionError):
        sections.sensitivities(record, [0.0] * 8)


def test_corner_steps_of_a_shunt_cell():
    elements = sections.core_elements(CASE.read_text())
    resistors = sections.corner_change(elements, 0, "r_fixed")
    assert len(resistors) == 8 and set(resistors.values()) == {1.1}
    capacitors = sections.corner_change(elements, 0, "c_mim")
    assert sorted(elements[index][0] for index in capacitors) == ["X10", "X8"]
    assert list(capacitors.values()) == pytest.approx([math.sqrt(1.1)] * 2)
    assert sections.corner_change(elements, 0, "c_mos") == {}


def test_mos_capacitors_follow_the_state_of_each_stack():
    elements = sections.core_elements(CASE.read_text())
    capacitance = {"on": (0.25e-9, 0.8e-9), "off": (0.2e-9, 0.4e-9)}
    lines, alters = sections.mos_capacitors("t", 0, elements, capacitance)
    # shunt stacks on ctl0 are off in the reference state; a terminal at the port keeps its fixture name
    assert "ctm0db t_cbp 0 5.0000e-16" in lines
    assert any(" t_cbp t_x0_xpp_g1 1.0000e-15" in line for line in lines)
    assert len(lines) == 12
    assert all(line.startswith("alter ") for line in alters["att"])
    assert any(line.endswith("= 6.2500e-16") for line in alters["att"])


def test_gate_without_control_fails():
    elements = [tokens for tokens in sections.core_elements(CASE.read_text()) if tokens[0] != "X3"]
    with pytest.raises(sections.SectionError):
        sections.gate_controls(elements, 0)


def probe_records(folder, rail=0.9, threshold=0.4):
    gate = np.arange(0.3, 1.4001, 0.002)
    current = 0.01 * 1e-3 * np.maximum(gate - threshold, 1e-3)
    np.savetxt(folder / "probe_ron.txt", np.column_stack([gate, -current]))
    omega = 2 * np.pi * 27e9
    width = sections.PROBE_WIDTH * 1e-6
    for state, (body, to_gate) in {"on": (0.25e-9, 0.8e-9), "off": (0.2e-9, 0.4e-9)}.items():
        row = [27e9, 0.0, body * omega * width, 27e9, 0.0, to_gate * omega * width]
        np.savetxt(folder / f"probe_{state}.txt", [row])
    return f"rail = {rail}\n"


def test_probe_gives_the_tracking_rail_and_capacitance(tmp_path):
    log = probe_records(tmp_path)
    probe = sections.probe_figures(tmp_path, log)
    assert probe["vdrv"] == pytest.approx(0.9)
    # Ron goes as 1/(vg - 0.4), so 10 % more is 0.5 V of overdrive divided by 1.1
    assert probe["track"] == pytest.approx(0.4 + 0.5 / 1.1, abs=2e-4)
    assert probe["capacitance"]["on"] == pytest.approx((0.25e-9, 0.8e-9))
    assert probe["capacitance"]["off"] == pytest.approx((0.2e-9, 0.4e-9))


def test_missing_or_unparsed_probe_fails(tmp_path):
    log = probe_records(tmp_path)
    with pytest.raises(sections.SectionError):
        sections.probe_figures(tmp_path, "no rail here\n")
    (tmp_path / "probe_off.txt").unlink()
    with pytest.raises(sections.SectionError):
        sections.probe_figures(tmp_path, log)


# ---------------------------------------------------------------------------
# Runs at other wiring values
# ---------------------------------------------------------------------------

def test_wiring_of_a_row_goes_into_the_deck_and_the_label(monkeypatch):
    for key, value in (("SIGNOFF_CORNER", "fast_cold"), ("SIGNOFF_TEMP", "85.0"), ("SIGNOFF_VDD", "1.32"),
                       ("SIGNOFF_WIRING", "-1.0")):
        monkeypatch.setenv(key, value)
    assert sections.wiring_lines() == [".param wiring = -1"]
    assert sections.run_label() == "fast_cold temp=85 vdd=1.32 wiring=-1"


def test_run_without_wiring_keeps_the_netlist_default(monkeypatch):
    monkeypatch.setenv("SIGNOFF_CORNER", "tt")
    monkeypatch.delenv("SIGNOFF_WIRING", raising=False)
    assert sections.wiring_lines() == []
    assert sections.run_label() == "tt"


def test_unknown_wiring_value_fails(monkeypatch):
    monkeypatch.setenv("SIGNOFF_WIRING", "0.5")
    with pytest.raises(sections.SectionError):
        sections.wiring_lines()
