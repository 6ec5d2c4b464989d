# ---------------------------------------------------------------------------
# test_measure.py  bench figures against signals of known answer
# ---------------------------------------------------------------------------
import subprocess
import sys
from pathlib import Path

import numpy as np
import pad
import pytest

from fenstep import measure
from fenstep.measure import MeasurementError
from fenstep.sparams import read_states, state_file, write_record

FREQUENCY = measure.planned_frequencies()
SPARAMS_POST = Path(__file__).resolve().parents[1] / "benches" / "sparams_post.py"


# ---------------------------------------------------------------------------
# Pad of known loss
# ---------------------------------------------------------------------------

@pytest.mark.parametrize("slope", [0.5, -0.5])
def test_pad_figures(slope):
    figures = measure.state_figures(FREQUENCY, pad.single_ended(FREQUENCY, slope))
    known = pad.expected(FREQUENCY, slope)
    for name, value in known.items():
        assert figures[name] == pytest.approx(value, abs=1e-6), name


def test_pad_figures_are_not_trivial():
    known = pad.expected(FREQUENCY, 0.5)
    assert 0.05 < known["rms_gain_error_db"] < 0.2
    assert 1.0 < known["rms_phase_deg"] < 30
    assert known["rl_in_min_db"] < 40


def test_worst_frequency_in_either_order():
    rising = measure.state_figures(FREQUENCY, pad.single_ended(FREQUENCY, 0.5))
    falling = measure.state_figures(FREQUENCY, pad.single_ended(FREQUENCY, -0.5))
    flat = measure.state_figures(FREQUENCY, pad.single_ended(FREQUENCY, 0.0))
    assert rising["rms_gain_error_db"] == pytest.approx(1.5 * flat["rms_gain_error_db"], rel=1e-6)
    assert falling["rms_gain_error_db"] == pytest.approx(1.5 * flat["rms_gain_error_db"], rel=1e-6)


def test_gain_error_sign_and_step():
    transmission = np.array([[1.0], [10 ** (-0.6 / 20)], [10 ** (-0.9 / 20)]])
    assert measure.gain_error(transmission)[:, 0] == pytest.approx([-0.1, 0.1])


def test_rms_picks_worst_frequency_both_orders():
    values = np.array([[0.1, 0.4], [0.1, 0.4]])
    assert measure.rms_over_states(values)[1] == pytest.approx(0.4)
    assert measure.rms_over_states(values[:, ::-1])[1] == pytest.approx(0.4)


def test_phase_wraps():
    transmission = np.array([[np.exp(1j * np.radians(170))], [np.exp(-1j * np.radians(170))]])
    assert measure.phase_variation(transmission)[0, 0] == pytest.approx(20.0)


# ---------------------------------------------------------------------------
# Steps between adjacent codes
# ---------------------------------------------------------------------------

def stepped_transmission(changes=()):
    """Attenuation of 0.5 dB a code at every frequency, with (code, frequency index, step) changed."""
    steps = np.full((measure.STATES - 1, FREQUENCY.size), 0.5)
    for code, index, step in changes:
        steps[code, index] = step
    attenuation = np.vstack([np.zeros(FREQUENCY.size), np.cumsum(steps, axis=0)])
    return 0.8 * 10 ** (-attenuation / 20) * np.exp(-0.3j * np.arange(measure.STATES))[:, None]


def test_min_step_of_monotonic_set():
    step, code, at = measure.min_step(FREQUENCY, stepped_transmission([(31, 12, 0.27), (5, 3, 0.4)]))
    assert step == pytest.approx(0.27, abs=1e-9)
    assert code == 31 and at == pytest.approx(27e9)


def test_min_step_goes_negative_where_attenuation_falls():
    step, code, at = measure.min_step(FREQUENCY, stepped_transmission([(15, 24, -0.12)]))
    assert step == pytest.approx(-0.12, abs=1e-9)
    assert code == 15 and at == pytest.approx(30e9)


def test_min_step_picks_worst_in_both_orders():
    first, second = (10, 2, 0.3), (40, 20, 0.2)
    assert measure.min_step(FREQUENCY, stepped_transmission([first, second]))[:2] == pytest.approx((0.2, 40))
    first, second = (10, 2, 0.2), (40, 20, 0.3)
    assert measure.min_step(FREQUENCY, stepped_transmission([first, second]))[:2] == pytest.approx((0.2, 10))


def test_min_step_of_pad():
    single = pad.single_ended(FREQUENCY, 0.5)
    step, code, at = measure.min_step(FREQUENCY, measure.mixed_mode(single)[0][:, :, 1, 0])
    # Code 31 to 32 trades 0.15 dB of small-bit error for the 16 dB bit's 0.06 dB, scaled 1.5 at 30 GHz.
    assert step == pytest.approx(0.5 - 0.09 * 1.5, abs=1e-6)
    assert code == 31 and at == pytest.approx(30e9)


def test_min_step_needs_every_state():
    with pytest.raises(MeasurementError, match="64 states"):
        measure.min_step(FREQUENCY, stepped_transmission()[:63])


def test_min_step_needs_whole_grid():
    cut = FREQUENCY <= 27e9
    with pytest.raises(MeasurementError, match="planned 25 points"):
        measure.min_step(FREQUENCY[cut], stepped_transmission()[:, cut])


@pytest.mark.parametrize("garble", [np.nan, 0.0])
def test_min_step_of_garbled_transmission_fails(garble):
    transmission = stepped_transmission()
    transmission[20, 7] = garble
    with pytest.raises(MeasurementError, match="finite and non-zero"):
        measure.min_step(FREQUENCY, transmission)


# ---------------------------------------------------------------------------
# Port map and grid
# ---------------------------------------------------------------------------

def test_swapped_input_and_output_fails():
    single = pad.single_ended(FREQUENCY)
    order = [2, 3, 0, 1]
    swapped = single[:, :, order][:, :, :, order]
    with pytest.raises(MeasurementError, match="swapped"):
        measure.state_figures(FREQUENCY, swapped)


def test_swapped_inp_and_inn_fails():
    single = pad.single_ended(FREQUENCY)
    order = [1, 0, 2, 3]
    swapped = single[:, :, order][:, :, :, order]
    with pytest.raises(MeasurementError, match="swapped"):
        measure.state_figures(FREQUENCY, swapped)


def test_reciprocal_core_keeps_the_side_check():
    single = pad.single_ended(FREQUENCY)
    figures = measure.state_figures(FREQUENCY, single, reciprocal=True)
    assert figures == measure.state_figures(FREQUENCY, single)
    order = [1, 0, 2, 3]
    swapped = single[:, :, order][:, :, :, order]
    with pytest.raises(MeasurementError, match="swapped"):
        measure.state_figures(FREQUENCY, swapped, reciprocal=True)


def test_truncated_sweep_fails():
    cut = FREQUENCY <= 27e9
    with pytest.raises(MeasurementError, match="planned 25 points"):
        measure.state_figures(FREQUENCY[cut], pad.single_ended(FREQUENCY[cut]))


def test_missing_states_fail():
    with pytest.raises(MeasurementError, match="64 states"):
        measure.state_figures(FREQUENCY, pad.single_ended(FREQUENCY, states=32))


def write_states(folder, single, cut_code=None, stop_code=64):
    """The sparams bench's records of the pad, with one state cut at 27 GHz or the last states left out."""
    for code in range(stop_code):
        keep = FREQUENCY <= 27e9 if code == cut_code else slice(None)
        write_record(state_file(folder, code), FREQUENCY[keep], single[code][keep])


def test_records_round_trip(tmp_path):
    single = pad.single_ended(FREQUENCY)
    write_states(tmp_path, single)
    frequency, read = read_states(tmp_path)
    assert np.allclose(read, single, atol=1e-9)
    assert measure.state_figures(frequency, read)["ref_gain_db"] == pytest.approx(pad.expected(FREQUENCY)["ref_gain_db"], abs=1e-6)


def test_cut_record_fails(tmp_path):
    write_states(tmp_path, pad.single_ended(FREQUENCY), cut_code=40)
    with pytest.raises(MeasurementError, match="state 40"):
        read_states(tmp_path)


def test_missing_record_fails(tmp_path):
    write_states(tmp_path, pad.single_ended(FREQUENCY), stop_code=63)
    with pytest.raises(MeasurementError, match="state 63"):
        read_states(tmp_path)


def test_garbled_record_fails(tmp_path):
    write_states(tmp_path, pad.single_ended(FREQUENCY))
    state_file(tmp_path, 7).write_text("2.4e10 0.1 nonsense\n")
    with pytest.raises(MeasurementError):
        read_states(tmp_path)


def sparams_post(folder):
    return subprocess.run([sys.executable, str(SPARAMS_POST)], env={"SIGNOFF_DIR": str(folder)},
                          capture_output=True, text=True)


def test_post_script_prints_min_step(tmp_path):
    write_states(tmp_path, pad.single_ended(FREQUENCY, 0.5))
    result = sparams_post(tmp_path)
    assert result.returncode == 0, result.stderr
    printed = dict(line.split(" = ") for line in result.stdout.splitlines() if " = " in line)
    assert float(printed["min_step_db"]) == pytest.approx(0.365, abs=1e-5)


def test_post_script_fails_on_missing_state(tmp_path):
    write_states(tmp_path, pad.single_ended(FREQUENCY), stop_code=63)
    result = sparams_post(tmp_path)
    assert result.returncode == 1 and "min_step_db" not in result.stdout


# ---------------------------------------------------------------------------
# Mixed mode
# ---------------------------------------------------------------------------

def test_mixed_mode_of_odd_and_even_paths():
    single = np.zeros((4, 4), dtype=complex)
    single[2, 0], single[3, 1] = 0.5, 0.5
    single[3, 0], single[2, 1] = 0.2, 0.2
    differential, common = measure.mixed_mode(single)
    assert differential[1, 0] == pytest.approx(0.3)
    assert common[1, 0] == pytest.approx(0.7)


def test_mixed_mode_rejects_two_port():
    with pytest.raises(MeasurementError):
        measure.mixed_mode(np.zeros((2, 2)))


# ---------------------------------------------------------------------------
# Tone, weight and settling
# ---------------------------------------------------------------------------

def test_tone_amplitude_and_phase():
    time = np.linspace(0, 1e-9, 20001)
    signal = 0.3 * np.cos(2 * np.pi * 27e9 * time - np.radians(40)) + 0.1 * np.cos(2 * np.pi * 54e9 * time)
    value = measure.tone(time, signal, 27e9, 0.2e-9, 4)
    assert abs(value) == pytest.approx(0.3, rel=1e-4)
    assert np.degrees(np.angle(value)) == pytest.approx(-40, abs=0.05)


def test_tone_window_outside_record_fails():
    time = np.linspace(0, 1e-9, 1001)
    with pytest.raises(MeasurementError, match="not whole"):
        measure.tone(time, np.sin(time), 27e9, 0.95e-9, 4)


def test_weight_error_in_both_orders():
    codes = [0, 1, 2, 63]
    assert measure.worst_weight_error([0.0, 0.5, 1.3, 31.5], codes) == pytest.approx(0.3)
    assert measure.worst_weight_error([0.0, 0.9, 1.0, 31.5], codes) == pytest.approx(0.4)
    assert measure.worst_weight_error([0.0, 0.5, 1.0, 30.5], codes) == pytest.approx(1.0)


def test_weight_error_needs_every_code():
    with pytest.raises(MeasurementError):
        measure.worst_weight_error([0.0, 0.5], [0, 1, 2])


def test_settle_error_in_both_orders():
    assert measure.settle_error([-5.0, -20.2], [-5.05, -20.0]) == pytest.approx(0.2)
    assert measure.settle_error([-5.2, -20.05], [-5.0, -20.0]) == pytest.approx(0.2)
    with pytest.raises(MeasurementError):
        measure.settle_error([], [])


# ---------------------------------------------------------------------------
# Stability
# ---------------------------------------------------------------------------

def test_mu_of_worked_two_port():
    s = np.array([[[0.5, 0.1], [2.0, 0.5]]])
    assert measure.mu_factor(s)[0] == pytest.approx(0.75 / 0.675)


def test_mu_of_matched_pad_is_above_one():
    loss = 10 ** (-3 / 20)
    s = np.array([[[0.0, loss], [loss, 0.0]]])
    assert measure.mu_factor(s)[0] == pytest.approx(1 / loss**2)


def test_mu_flags_negative_resistance():
    s = np.array([[[1.2, 0.0], [2.0, 0.3]]])
    assert measure.mu_factor(s)[0] < 0


def _balanced(differential, common):
    """Single-ended 4-port of given Sdd and Scc two-ports, no mode conversion."""
    modes = np.zeros((4, 4), dtype=complex)
    modes[:2, :2], modes[2:, 2:] = differential, common
    back = np.array([[1, -1, 0, 0], [0, 0, 1, -1], [1, 1, 0, 0], [0, 0, 1, 1]]) / np.sqrt(2)
    return (back.T @ modes @ back)[None]


def test_worst_mu_in_either_mode():
    stable = np.array([[0.1, 0.01], [2.0, 0.1]])
    marginal = np.array([[0.5, 0.1], [2.0, 0.5]])
    low = 0.75 / 0.675
    assert measure.worst_mu(_balanced(stable, marginal))[0] == pytest.approx(low)
    assert measure.worst_mu(_balanced(marginal, stable))[0] == pytest.approx(low)
