# ---------------------------------------------------------------------------
# test_cells.py  in-place cell figures against known two-ports
# ---------------------------------------------------------------------------
import importlib.util
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
SPEC = importlib.util.spec_from_file_location("cells_bench", ROOT / "benches" / "cells.py")
cells = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(cells)

FREQUENCY = np.linspace(24e9, 30e9, cells.POINTS)


def fixture_voltages(s11, s21, s22, forward):
    """Node voltages of a differential fixture, 1 V a side through 50 ohm, as the bench writes them."""
    if forward:
        incident, through = 1 + s11, s21
        return {"ip": incident / 2, "in": -incident / 2, "op": through / 2, "on": -through / 2}
    return {"ip": s21 / 2, "in": -s21 / 2, "op": (1 + s22) / 2, "on": -(1 + s22) / 2}


def runs_for(states, tag="c0l"):
    """Runs dict for one fixture: states maps 'ref' and 'att' to (s11, s21, s22) arrays."""
    runs = {}
    for name, _, forward in cells.RUNS:
        state = name.split("_")[0]
        runs[name] = {tag: fixture_voltages(*states[state], forward),
                      tag[:-1] + "b": fixture_voltages(*states[state], forward)}
    return runs


def matched(loss_db, phase_deg=0.0):
    through = 10 ** (-loss_db / 20) * np.exp(1j * np.radians(phase_deg)) * np.ones(cells.POINTS)
    zero = np.zeros(cells.POINTS, dtype=complex)
    return zero, through, zero


def test_weight_loss_and_phase_of_matched_pads():
    runs = runs_for({"ref": matched(3.2), "att": matched(11.2, phase_deg=2.0)})
    figures = cells.cell_figures(runs, 0)
    assert figures["weight_db"] == pytest.approx(8.0)
    assert figures["weight_lo"] == pytest.approx(8.0)
    assert figures["loss_ref_db"] == pytest.approx(3.2)
    assert figures["dphase_deg"] == pytest.approx(2.0)
    assert figures["gamma_ref"] == pytest.approx(0.0, abs=1e-12)
    assert figures["cnode_ref_ff"] == pytest.approx(0.0, abs=1e-9)


def test_states_in_the_wrong_order_give_a_negative_weight():
    runs = runs_for({"ref": matched(11.2), "att": matched(3.2)})
    assert cells.cell_figures(runs, 0)["weight_db"] == pytest.approx(-8.0)


def test_reflection_and_band_edges():
    s11 = np.full(cells.POINTS, 0.05, dtype=complex)
    s11[-1] = 0.12
    ref = (s11, matched(3.0)[1], np.full(cells.POINTS, 0.03, dtype=complex))
    tilt = np.linspace(10.9, 11.2, cells.POINTS)
    att = (np.zeros(cells.POINTS, dtype=complex), 10 ** (-tilt / 20), np.zeros(cells.POINTS, dtype=complex))
    figures = cells.cell_figures(runs_for({"ref": ref, "att": att}), 0)
    assert figures["gamma_ref"] == pytest.approx(0.12)
    assert figures["weight_lo"] == pytest.approx(7.9)
    assert figures["weight_hi"] == pytest.approx(8.2)


def test_node_capacitance_of_a_shunt_capacitor():
    omega = 2 * np.pi * 27e9
    admittance = 1j * omega * 80e-15 * 50
    s11 = np.full(cells.POINTS, (1 - (1 + admittance)) / (1 + (1 + admittance)), dtype=complex)
    bare = (s11, matched(0.0)[1], s11)
    runs = runs_for({"ref": bare, "att": bare})
    assert cells.cell_figures(runs, 0)["cnode_ref_ff"] == pytest.approx(80.0, rel=1e-6)


def test_line_order_and_coils_of_the_project():
    kinds = cells.cell_order(cells.CELLS_NETLIST.read_text())
    assert kinds == ["pi8", "t4", "st05", "t2", "st1", "pi8", "pi8"]
    coils = cells.line_coils(cells.CORE_NETLIST.read_text())
    # a section that the line alone carries has no coil, and none is a stand-in
    assert len(coils) == 8 and all(coil == 0.0 or 30e-12 < coil < 1e-9 for coil in coils)
    left, right = cells.section(coils, 0)
    assert left == coils[0] and right == coils[1] / 2
    left, right = cells.section(coils, 6)
    assert left == coils[6] / 2 and right == coils[7]


def test_missing_cell_or_coil_fails():
    text = cells.CELLS_NETLIST.read_text()
    with pytest.raises(cells.BenchError):
        cells.cell_order(text.replace("x3 ", "x9 "))
    core = (ROOT / "tests" / "cases" / "core_coils.spice").read_text()
    assert len(cells.line_coils(core)) == 8
    with pytest.raises(cells.BenchError):
        cells.line_coils(core.replace("xl4p", "xlxp"))
    # a coil removed without joining its feeds
    with pytest.raises(cells.BenchError):
        cells.line_coils(core.replace("xl4n", "* xl4n").replace("xl4p", "* xl4p"))


def test_cut_or_missing_record_fails(tmp_path):
    tags = ["c0l"]
    table = np.zeros((cells.POINTS - 1, 12))
    np.savetxt(tmp_path / "ref_fwd.txt", table)
    with pytest.raises(cells.BenchError):
        cells.read_run(tmp_path / "ref_fwd.txt", tags)
    with pytest.raises(cells.BenchError):
        cells.read_run(tmp_path / "absent.txt", tags)
