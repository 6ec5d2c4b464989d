# ---------------------------------------------------------------------------
# test_curves.py  datasheet curves from records of known answer
# ---------------------------------------------------------------------------
import numpy as np
import pad
import pytest
import runfolder
import settling
import stepped

from fenstep.curves import chain_states, compression_curve, settling_curve
from fenstep.measure import MeasurementError, db, planned_frequencies
from fenstep.sparams import state_file, write_record

TONE_HZ = 27e9
EDGE_S = 0.5e-9
SETTLE_TAU_S = 4e-9
GAIN_BEFORE = 1.0
GAIN_AFTER = 0.1


# ---------------------------------------------------------------------------
# Chain states
# ---------------------------------------------------------------------------

def test_chain_gain_of_the_pad(tmp_path):
    folder, frequency, _ = runfolder.sparams_point(tmp_path, "tt")
    read_frequency, differential = chain_states(folder)
    assert np.allclose(read_frequency, frequency)
    # code 5 is bits 0 and 2, off by 0.01 and 0.03 dB, behind a buffer of gain 2
    assert db(differential[5, 12, 1, 0]) == pytest.approx(20 * np.log10(2) - (1.0 + 2.5 + 0.04), abs=1e-6)
    assert db(differential[0, 12, 1, 0]) > db(differential[63, 12, 1, 0]) + 31


def test_chain_truncated_grid_fails(tmp_path):
    cut = planned_frequencies()[:13]
    folder, _, _ = runfolder.sparams_point(tmp_path, "tt", frequency=cut)
    with pytest.raises(MeasurementError, match="planned 25 points"):
        chain_states(folder)


def test_chain_swapped_ports_fail(tmp_path):
    folder, frequency, single = runfolder.sparams_point(tmp_path, "tt")
    order = [2, 3, 0, 1]
    swapped = single[:, :, order][:, :, :, order]
    for code in range(64):
        write_record(state_file(folder, code), frequency, swapped[code])
    with pytest.raises(MeasurementError, match="swapped"):
        chain_states(folder)


def test_chain_missing_state_fails(tmp_path):
    folder, _, _ = runfolder.sparams_point(tmp_path, "tt")
    state_file(folder, 33).unlink()
    with pytest.raises(MeasurementError, match="state 33"):
        chain_states(folder)


# ---------------------------------------------------------------------------
# Compression
# ---------------------------------------------------------------------------

def test_compression_curve_of_a_cubic(tmp_path):
    path = tmp_path / "compress_code0.txt"
    cubic = stepped.cubic_for(14.3, -1.0)
    runfolder.wrdata(path, *stepped.record(cubic))
    power, gains, value = compression_curve(path, stepped.PLAN)
    assert value == pytest.approx(14.3, abs=0.15)
    assert np.allclose(power, stepped.PLAN.powers())
    first = 0.5 * (1 + 0.75 * cubic * stepped.emf_amplitude(stepped.PLAN.first_small_dbm) ** 2)
    assert gains[0] == pytest.approx(20 * np.log10(first), abs=1e-3)
    assert gains[-1] < gains[0] - 1


def test_compression_missing_record_fails(tmp_path):
    with pytest.raises(MeasurementError, match="missing"):
        compression_curve(tmp_path / "compress_code63.txt", stepped.PLAN)


# ---------------------------------------------------------------------------
# Settling
# ---------------------------------------------------------------------------

def gain_in_time(time):
    after = np.maximum(time - EDGE_S, 0)
    settling = GAIN_AFTER + (GAIN_BEFORE - GAIN_AFTER) * np.exp(-after / SETTLE_TAU_S)
    return np.where(time < EDGE_S, GAIN_BEFORE, settling)


def settle_records(folder, stop_s=20.7e-9):
    time = np.linspace(0, stop_s, int(stop_s * TONE_HZ * 80) + 1)
    source = 0.0447 * np.sin(2 * np.pi * TONE_HZ * time)
    gain = gain_in_time(time)
    runfolder.wrdata(folder / "edge.txt", time, source, -source, gain * source / 2, -gain * source / 2)
    static = time[time <= 2.7e-9]
    source = source[: static.size]
    runfolder.wrdata(folder / "static.txt", static, source, -source, GAIN_AFTER * source / 2, -GAIN_AFTER * source / 2)


def test_settling_of_a_known_decay(tmp_path):
    settle_records(tmp_path)
    after, gains, settled = settling_curve(tmp_path / "edge.txt", tmp_path / "static.txt", EDGE_S, 20e-9, 2.5e-9, 4)
    assert settled == pytest.approx(20 * np.log10(GAIN_AFTER / 2), abs=1e-3)
    before = after < -0.2e-9
    assert np.allclose(gains[before], 20 * np.log10(GAIN_BEFORE / 2), atol=1e-3)
    index = np.argmin(np.abs(after - 20e-9))
    expected = 20 * np.log10(gain_in_time(after[index] + EDGE_S) / GAIN_AFTER)
    assert expected == pytest.approx(0.51, abs=0.02)
    assert gains[index] - settled == pytest.approx(expected, abs=0.01)


def test_settling_short_record_fails(tmp_path):
    settle_records(tmp_path, stop_s=10e-9)
    with pytest.raises(MeasurementError, match="before the window"):
        settling_curve(tmp_path / "edge.txt", tmp_path / "static.txt", EDGE_S, 20e-9, 2.5e-9, 4)


def test_settling_missing_static_fails(tmp_path):
    settle_records(tmp_path)
    (tmp_path / "static.txt").unlink()
    with pytest.raises(MeasurementError, match="missing"):
        settling_curve(tmp_path / "edge.txt", tmp_path / "static.txt", EDGE_S, 20e-9, 2.5e-9, 4)


def test_settling_keeps_only_the_full_tone(tmp_path):
    settling.record(tmp_path / "edge.txt", 0, 63, 4e-9)
    settling.record(tmp_path / "static.txt", 63, 63)
    after, gains, settled = settling_curve(tmp_path / "edge.txt", tmp_path / "static.txt", EDGE_S, 20e-9, 20.5e-9, 4)
    assert after.min() > settling.TONE_ON_S + settling.TONE_RAMP_S - EDGE_S
    index = np.argmin(np.abs(after - 20e-9 - 2 / TONE_HZ))
    assert gains[index] - settled == pytest.approx(settling.expected_error_db(0, 63, 4e-9), rel=0.02)
