# ---------------------------------------------------------------------------
# test_candidates.py  phase-correction candidates, records and figures
# ---------------------------------------------------------------------------
import importlib.util
import math
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]

spec = importlib.util.spec_from_file_location("candidates_bench", ROOT / "benches" / "candidates.py")
candidates = importlib.util.module_from_spec(spec)
spec.loader.exec_module(candidates)

POINTS = len(candidates.FREQUENCY)
NAME = "pi8_shunt"


def write_record(path, scale_name, scale, columns):
    """wrdata text as ngspice writes it with wr_singlescale and wr_vecnames: {name: values}."""
    header = [scale_name]
    table = [scale]
    for name, values in columns.items():
        if np.iscomplexobj(values):
            header += [name, name]
            table += [values.real, values.imag]
        else:
            header.append(name)
            table.append(values)
    rows = np.column_stack(table)
    text = " ".join(header) + "\n" + "\n".join(" ".join(f"{value:.10e}" for value in row) for row in rows) + "\n"
    path.write_text(text)


def series_resistor(resistance):
    """S11, S21, S12, S22 of a series resistor between 50 ohm ports."""
    reflection = np.full(POINTS, resistance / (resistance + 100), dtype=complex)
    through = np.full(POINTS, 100 / (resistance + 100), dtype=complex)
    return reflection, through, through, reflection


def matched(loss_db, phase_deg):
    through = 10 ** (-loss_db / 20) * np.exp(1j * np.radians(phase_deg))
    zero = np.zeros(POINTS, dtype=complex)
    return zero, through, through, zero


def node_voltages(states):
    """Port voltages of the fixture copies of NAME for given two-ports, 1 V sources behind 50 ohm."""
    columns = {}
    for state, (s11, s21, s12, s22) in states.items():
        columns[f"v({NAME}_{state}_fwd_ip)"] = (1 + s11) / 2
        columns[f"v({NAME}_{state}_fwd_op)"] = s21 / 2
        columns[f"v({NAME}_{state}_rev_ip)"] = s12 / 2
        columns[f"v({NAME}_{state}_rev_op)"] = (1 + s22) / 2
    return {name: columns[name] for name in candidates.vectors(NAME)}


PHASE = np.linspace(1.0, 3.0, POINTS)


def known_record(path):
    states = {"ref": series_resistor(20.0), "att": matched(9.0, PHASE)}
    write_record(path, "frequency", candidates.FREQUENCY, node_voltages(states))


# ---------------------------------------------------------------------------
# Figures
# ---------------------------------------------------------------------------

def test_figures_of_a_series_resistor_against_a_matched_pad(tmp_path):
    path = tmp_path / "candidates.txt"
    known_record(path)
    record = candidates.read_record(path, candidates.vectors(NAME), candidates.FREQUENCY, True)
    figures = candidates.figures(candidates.two_ports(record, NAME))
    reference = 20 * math.log10(1.2)
    assert figures["loss_ref_db"] == pytest.approx(reference)
    assert figures["weight_lo"] == pytest.approx(9.0 - reference)
    assert figures["weight_hi"] == pytest.approx(9.0 - reference)
    assert figures["phase_lo"] == pytest.approx(1.0)
    assert figures["phase_hi"] == pytest.approx(3.0)
    assert figures["phase_rms"] == pytest.approx(math.sqrt(np.mean(PHASE ** 2)))
    assert figures["gamma_ref"] == pytest.approx(20 / 120)
    assert figures["gamma_att"] == pytest.approx(0.0, abs=1e-9)


def test_missing_or_cut_record_fails(tmp_path):
    names = candidates.vectors(NAME)
    with pytest.raises(candidates.CandidateError):
        candidates.read_record(tmp_path / "none.txt", names, candidates.FREQUENCY, True)

    path = tmp_path / "candidates.txt"
    known_record(path)
    lines = path.read_text().splitlines()
    path.write_text("\n".join(lines[:-3]) + "\n")
    with pytest.raises(candidates.CandidateError):
        candidates.read_record(path, names, candidates.FREQUENCY, True)
    path.write_text("\n".join(lines[:-1] + [lines[-1][:40]]) + "\n")
    with pytest.raises(candidates.CandidateError):
        candidates.read_record(path, names, candidates.FREQUENCY, True)
    path.write_text("\n".join(lines[:-1] + [lines[-1].replace(lines[-1].split()[3], "nan", 1)]) + "\n")
    with pytest.raises(candidates.CandidateError):
        candidates.read_record(path, names, candidates.FREQUENCY, True)
    path.write_text("")
    with pytest.raises(candidates.CandidateError):
        candidates.read_record(path, names, candidates.FREQUENCY, True)


def test_record_of_other_vectors_or_sweep_fails(tmp_path):
    path = tmp_path / "candidates.txt"
    known_record(path)
    with pytest.raises(candidates.CandidateError):
        candidates.read_record(path, candidates.vectors("t4_shunt"), candidates.FREQUENCY, True)
    with pytest.raises(candidates.CandidateError):
        candidates.read_record(path, candidates.vectors(NAME), candidates.FREQUENCY * 1.01, True)


# ---------------------------------------------------------------------------
# Gate voltage and rail
# ---------------------------------------------------------------------------

SWEEP = candidates.GATES


def rail_record(tmp_path, scale, ratio):
    """Stack of scale / (vg - 0.4) ohm and the rppd probe at ratio times its typical value."""
    path = tmp_path / "rail.txt"
    drain = -0.01 * (SWEEP - 0.4) / scale
    sheet = np.full(len(SWEEP), -1.0 / (ratio * candidates.RPPD_PROBE_TT))
    write_record(path, "v-sweep", SWEEP, {"i(vdrain)": drain, "i(vsheet)": sheet})
    return candidates.read_record(path, ["i(vdrain)", "i(vsheet)"], SWEEP, False)


def test_gate_voltage_of_a_known_stack(tmp_path):
    record = rail_record(tmp_path, 60.0, 1.1)
    gate, ratio = candidates.gate_voltage(record)
    target = candidates.RON_W / candidates.PROBE_WIDTH * 1.1
    assert ratio == pytest.approx(1.1)
    # the resistance is exactly hyperbolic, so a linear interpolation is good to a few mV
    assert gate == pytest.approx(0.4 + 60.0 / target, abs=3e-3)


def test_target_outside_the_sweep_fails(tmp_path):
    with pytest.raises(candidates.CandidateError):
        candidates.gate_voltage(rail_record(tmp_path, 200.0, 1.0))
    with pytest.raises(candidates.CandidateError):
        candidates.gate_voltage(rail_record(tmp_path, 10.0, 1.0))


def test_rail_voltage_is_read_or_fails():
    assert candidates.rail_voltage("Note: no compatibility mode\nrail = 8.68810e-01\n") == pytest.approx(0.86881)
    with pytest.raises(candidates.CandidateError):
        candidates.rail_voltage("no rail here\n")


# ---------------------------------------------------------------------------
# Deck
# ---------------------------------------------------------------------------

def test_deck_holds_both_states_and_directions_of_every_candidate():
    text, names = candidates.deck("header.spice", 0.87)
    assert len(names) == 8 * len(candidates.CANDIDATES)
    assert text.count(" ac 1\n") == 4 * len(candidates.CANDIDATES)
    assert "vgon gon 0 dc 0.870000" in text
    assert "$SIGNOFF" not in text and ".lib" not in text


def test_phase_correction_elements_of_each_candidate():
    text, _ = candidates.deck("header.spice", 0.87)
    lines = text.splitlines()
    capacitors = [line for line in lines if "cap_cmim" in line]
    inductors = [line for line in lines if line.startswith("l") and line.split()[0].endswith("s")]
    assert {line.split("_")[0][1:] + "_" + line.split("_")[1] for line in capacitors} == {"pi8_shunt", "t4_shunt"}
    assert {line.split("_")[0][1:] + "_" + line.split("_")[1] for line in inductors} == {"pi8_series", "t4_series"}
    side = float(capacitors[0].split("w=")[1].split("u")[0])
    assert side ** 2 * candidates.CMIM_AREA == pytest.approx(41.4e-15, rel=1e-3)
    assert any(line.endswith("4.983e-10") for line in inductors)
