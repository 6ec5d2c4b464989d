# ---------------------------------------------------------------------------
# test_results.py  datasheet tables from a run of known values
# ---------------------------------------------------------------------------
import importlib.util

import pytest
import runfolder

from fenstep.measure import MeasurementError
from fenstep.runs import ROOT

spec = importlib.util.spec_from_file_location("results", ROOT / "doc" / "results.py")
results = importlib.util.module_from_spec(spec)
spec.loader.exec_module(results)


def known_run(folder):
    runfolder.values(folder)
    for corner in ("tt", "slow_hot", "fast_cold"):
        runfolder.point(folder, "sparams", corner)
    runfolder.point(folder, "power", "tt", extracted=False)
    return folder


def test_worst_follows_the_limit_in_both_orders():
    values = [(0.2, "tt"), (0.4, "slow_hot")]
    assert results.worst(values, {"max": 0.5}) == (0.4, "slow_hot")
    assert results.worst(values[::-1], {"max": 0.5}) == (0.4, "slow_hot")
    assert results.worst(values, {"min": 0.1}) == (0.2, "tt")
    assert results.worst(values[::-1], {"min": 0.1}) == (0.2, "tt")


def test_characteristics_of_a_known_run(tmp_path):
    entries, absent = results.characteristics(known_run(tmp_path), "signoff/fenstep.toml")
    by_name = {entry["row"]["name"]: entry for entry in entries}
    assert list(by_name) == ["ref_gain", "rms_gain_error", "power"]
    gain = by_name["ref_gain"]
    assert gain["nominal"] == {"tt": -1.0, "slow_hot": -3.8, "fast_cold": 0.7}
    assert gain["corners"] == ["tt", "slow_hot", "fast_cold"] and gain["source"] == "extracted core"
    assert by_name["rms_gain_error"]["sample"] == (0.45, "fast_cold sample 3")
    assert by_name["power"]["source"] == "schematic" and by_name["power"]["corners"] == ["tt"]
    assert "compress.ip1db_ref_dbm" in absent


def test_plain_corner_figure_is_named_by_its_plain_row(tmp_path):
    # rows that repeat the RMS phase at other wiring values set them with at, and the corner columns are not theirs
    run = known_run(tmp_path)
    runfolder.values(run, runfolder.VALUES + "rms_phase,tt,3.9,deg,configured\n"
                     "rms_phase_low_wiring,tt wiring=-1,3.7,deg,configured\n")
    entries, _ = results.characteristics(run, "signoff/fenstep.toml")
    phase = next(entry for entry in entries if entry["row"]["figure"] == "sparams.rms_phase_deg")
    assert phase["row"]["name"] == "rms_phase" and phase["nominal"] == {"tt": 3.9}


def test_table_lines_of_a_known_run(tmp_path):
    lines, count, _ = results.electrical_lines(known_run(tmp_path), "signoff/fenstep.toml", "the probe run")
    text = "\n".join(lines)
    assert count == 3 and "from the probe run" in text
    gain = lines.index("   * - Reference-state gain of attenuator and driver at 27 GHz")
    assert lines[gain + 1:gain + 9] == ["     - tt, slow_hot, fast_cold", "     - −3.8", "     - −1", "     - 0.7", "     -",
                                        "     - ≥ −4", "     - dB", "     - extracted core"]
    assert "     - 0.45 (fast_cold sample 3)" in lines


def test_points_off_the_corners_get_their_own_table(tmp_path):
    run = known_run(tmp_path)
    runfolder.values(run, runfolder.VALUES + "rms_phase_fast_hot,fast_cold temp=85 vdd=1.08,5.9,deg,configured\n"
                     "rms_phase_fast_hot,fast_cold temp=85 vdd=1.32,4.2,deg,configured\n")
    lines, count, _ = results.electrical_lines(run, "signoff/fenstep.toml", "the probe run")
    # the points stay out of the corner columns and appear once each, in the order of the run
    assert count == 3
    first = lines.index("     - fast_cold, temp=85, vdd=1.08")
    second = lines.index("     - fast_cold, temp=85, vdd=1.32")
    assert lines[first + 1:first + 3] == ["     - 5.9", "     - ≤ 5 (fast_cold)"]
    assert lines[second + 1] == "     - 4.2" and second > first
    assert not results.off_corner_lines(known_run(tmp_path / "plain"), "signoff/fenstep.toml")


def test_missing_values_fail(tmp_path):
    runfolder.point(tmp_path, "sparams", "tt")
    with pytest.raises(MeasurementError, match="missing"):
        results.characteristics(tmp_path, "signoff/fenstep.toml")


def test_pending_key_without_reason_fails(tmp_path, monkeypatch):
    pending = tmp_path / "pending"
    pending.write_text("# rows\nfenstep:spec:ref_gain   the probe reason\nmodel\n")
    monkeypatch.setattr(results, "PENDING", pending)
    with pytest.raises(MeasurementError, match="line 3"):
        results.pending_lines(known_run(tmp_path), "signoff/fenstep.toml", "the probe run")


def test_pending_rows_carry_their_figure(tmp_path, monkeypatch):
    pending = tmp_path / "pending"
    pending.write_text("fenstep:spec:ref_gain   the probe reason\natten_core:spec:core_rms_gain_error   elsewhere\n")
    monkeypatch.setattr(results, "PENDING", pending)
    lines, count = results.pending_lines(known_run(tmp_path), "signoff/fenstep.toml", "the probe run")
    assert count == 2
    assert "     - −3.8 dB (slow_hot)" in lines and "     - not a row of this configuration" in lines


def model_point(folder, corner, lines):
    point = folder / "spec" / "model" / corner
    point.mkdir(parents=True)
    (point / "command.log").write_text("\n".join(lines) + "\n")


def test_model_table_of_printed_figures(tmp_path):
    figures = [f"{name} = {index + 0.5}" for index, (name, _, _) in enumerate(results.MODEL_FIGURES)]
    model_point(tmp_path, "tt", ["model: blocks run", *figures])
    model_point(tmp_path, "slow_hot", [line.replace(" = ", " = 1") for line in figures])
    lines, count = results.model_lines(tmp_path, "signoff/fenstep.toml", "a known run")
    assert count == len(results.MODEL_FIGURES)
    first = lines.index("   * - Reference-state gain at 27 GHz")
    assert lines[first + 1:first + 4] == ["     - 0.5", "     - 10.5", "     - dB"]


def test_model_table_needs_every_figure(tmp_path):
    model_point(tmp_path, "tt", ["nf_db = 19.7"])
    with pytest.raises(MeasurementError, match="no model_ref_gain_db at tt"):
        results.model_lines(tmp_path, "signoff/fenstep.toml", "a known run")


def test_garbled_figure_line_fails(tmp_path):
    model_point(tmp_path, "tt", ["nf_db = nineteen"])
    with pytest.raises(MeasurementError, match="unreadable"):
        results.printed_figures(tmp_path / "spec" / "model" / "tt" / "command.log")
