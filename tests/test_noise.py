# ---------------------------------------------------------------------------
# test_noise.py  noise waves, cascade and noise figure against textbook cases
# ---------------------------------------------------------------------------
import importlib.util
from pathlib import Path

import numpy as np
import pytest

from fenstep import model, noise
from fenstep.noise import BOLTZMANN, T0, NoiseError

ROOT = Path(__file__).resolve().parents[1]
SPEC = importlib.util.spec_from_file_location("model_bench", ROOT / "benches" / "model.py")
bench = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(bench)


def matched_pad(loss_db):
    through = 10 ** (-loss_db / 20)
    return np.array([[0, through], [through, 0]], dtype=complex)


def amplifier(gain_db, figure_db):
    """Matched unilateral amplifier whose noise is all at its output."""
    gain = 10 ** (gain_db / 20)
    excess = (10 ** (figure_db / 10) - 1) * BOLTZMANN * T0 * gain ** 2
    return np.array([[0, 0], [gain, 0]], dtype=complex), np.diag([BOLTZMANN * T0, excess]).astype(complex)


def series_then_shunt(impedance, admittance, reference=50.0):
    """S of a series impedance followed by a shunt admittance, from its ABCD matrix."""
    a, b, c, d = 1 + impedance * admittance, impedance, admittance, 1.0
    total = a + b / reference + c * reference + d
    return np.array([[(a + b / reference - c * reference - d) / total, 2 * (a * d - b * c) / total],
                     [2 / total, (-a + b / reference - c * reference + d) / total]])


# ---------------------------------------------------------------------------
# Passive networks
# ---------------------------------------------------------------------------

def test_matched_pad_at_t0_has_its_loss_as_noise_figure():
    s = matched_pad(6.0)
    assert noise.noise_figure_db(s, noise.bosma(s, T0)) == pytest.approx(6.0, abs=1e-9)


def test_hot_pad_follows_its_noise_temperature():
    s = matched_pad(6.0)
    temperature = 358.15
    loss = 10 ** 0.6
    expected = 10 * np.log10(1 + temperature / T0 * (loss - 1))
    assert noise.noise_figure_db(s, noise.bosma(s, temperature)) == pytest.approx(expected, abs=1e-9)
    assert expected > 6.6


def test_cascade_of_passive_networks_at_one_temperature_is_passive():
    first = series_then_shunt(20 + 30j, 0.01 + 0.005j)
    second = series_then_shunt(5 - 40j, 0.002 - 0.02j)
    temperature = 300.0
    s, c = noise.cascade([(first, noise.bosma(first, temperature)), (second, noise.bosma(second, temperature))])
    assert np.allclose(c, noise.bosma(s, temperature), rtol=0, atol=1e-9 * BOLTZMANN * temperature)
    assert abs(np.imag(c[0, 1])) > 0.01 * BOLTZMANN * temperature


def test_cascade_s_agrees_with_the_connection_of_the_model():
    first = series_then_shunt(20 + 30j, 0.01 + 0.005j)
    second = series_then_shunt(5 - 40j, 0.002 - 0.02j)
    s, _ = noise.cascade([(first, np.zeros((2, 2))), (second, np.zeros((2, 2)))])
    joined = model.join([(first[None], ["in", "mid"]), (second[None], ["mid", "out"])], ["in", "out"])[0]
    assert np.allclose(s, joined)


# ---------------------------------------------------------------------------
# Friis
# ---------------------------------------------------------------------------

def test_pad_then_amplifier_follows_friis():
    pad = matched_pad(6.0)
    gain, noisy = amplifier(15.0, 3.0)
    s, c = noise.cascade([(pad, noise.bosma(pad, T0)), (gain, noisy)])
    loss = 10 ** 0.6
    expected = 10 * np.log10(loss + (10 ** 0.3 - 1) * loss)
    assert noise.noise_figure_db(s, c) == pytest.approx(expected, abs=1e-9)


def test_amplifier_then_pad_follows_friis():
    pad = matched_pad(6.0)
    gain, noisy = amplifier(15.0, 3.0)
    s, c = noise.cascade([(gain, noisy), (pad, noise.bosma(pad, T0))])
    expected = 10 * np.log10(10 ** 0.3 + (10 ** 0.6 - 1) / 10 ** 1.5)
    assert noise.noise_figure_db(s, c) == pytest.approx(expected, abs=1e-9)


def test_chain_figures_place_the_measured_noise_on_cells_and_amplifier():
    frequency = np.array([27e9])
    cell_pad = matched_pad(1.0)
    cell = model._two_lines(cell_pad[0, 0], cell_pad[1, 0], cell_pad[1, 1])[None]
    gain, noisy = amplifier(15.0, 3.0)
    single_gain = np.zeros((1, 4, 4), dtype=complex)
    single_gain[0, 2, 0] = single_gain[0, 3, 1] = gain[1, 0]
    cells = [{"ref": cell, "att": cell} for _ in range(7)]
    chain = model.Chain(frequency, cells, [4, 3, 0, 2, 1, 5, 5], [0.0] * 8, 0.0, single_gain)

    # coils and wire are lossless, so a swapped block would take zero noise at 0 K
    figures = noise.chain_figures(chain, [noise.bosma(cell_pad, T0)] * 7, noisy, 0.0, 0)
    loss = 10 ** 0.7
    assert figures["nf_core_db"] == pytest.approx(7.0, abs=1e-9)
    assert figures["core_loss_db"] == pytest.approx(7.0, abs=1e-9)
    assert figures["nf_amp_db"] == pytest.approx(3.0, abs=1e-9)
    assert figures["nf_db"] == pytest.approx(10 * np.log10(loss + (10 ** 0.3 - 1) * loss), abs=1e-9)


# ---------------------------------------------------------------------------
# From .noise outputs
# ---------------------------------------------------------------------------

def outputs_of(correlation, impedance):
    c11, c22, c12 = np.real(correlation[0, 0]), np.real(correlation[1, 1]), correlation[0, 1]
    return [np.sqrt(impedance * value) for value in (c11, c22, c11 + c22 + 2 * c12.real, c11 + c22 + 2 * c12.imag)]


def test_outputs_give_back_a_complex_cross_term():
    s = series_then_shunt(20 + 30j, 0.01 + 0.005j, reference=100.0)
    correlation = noise.bosma(s, 300.0)
    recovered = noise.from_outputs(*outputs_of(correlation, 100.0), 100.0)
    assert np.allclose(recovered, correlation, rtol=1e-9, atol=0)


def test_swapped_quadrature_gives_the_conjugate_and_a_different_figure():
    first = series_then_shunt(20 + 30j, 0.01 + 0.005j, reference=100.0)
    correlation = noise.bosma(first, 300.0)
    first_out, second_out, total, quadrature = outputs_of(correlation, 100.0)
    swapped = np.sqrt(2 * (first_out ** 2 + second_out ** 2) - quadrature ** 2)
    wrong = noise.from_outputs(first_out, second_out, total, swapped, 100.0)
    assert np.allclose(wrong, np.conj(correlation))
    # the cross term counts only behind a mismatched, here lossless, lead-in
    lead = series_then_shunt(60j, 0.015j, reference=100.0)
    gain, noisy = amplifier(10.0, 3.0)
    right = noise.noise_figure_db(*noise.cascade([(lead, np.zeros((2, 2))), (first, correlation), (gain, noisy)]))
    off = noise.noise_figure_db(*noise.cascade([(lead, np.zeros((2, 2))), (first, wrong), (gain, noisy)]))
    assert abs(right - off) > 0.01


def test_impossible_cross_term_fails():
    with pytest.raises(NoiseError, match="cross term"):
        noise.from_outputs(1e-10, 1e-10, 3e-10, 1e-10, 100.0)


def test_negative_or_missing_density_fails():
    with pytest.raises(NoiseError, match="finite"):
        noise.from_outputs(1e-10, -1e-10, 1e-10, 1e-10, 100.0)
    with pytest.raises(NoiseError, match="finite"):
        noise.from_outputs(1e-10, np.nan, 1e-10, 1e-10, 100.0)


# ---------------------------------------------------------------------------
# Records
# ---------------------------------------------------------------------------

def test_density_record_is_read(tmp_path):
    path = tmp_path / "noise_amp_first"
    path.write_text(" 2.70000000e+10  3.06726861e-10 \n")
    assert noise.read_density(path, 27e9) == pytest.approx(3.06726861e-10, rel=1e-12)


def test_missing_density_record_fails(tmp_path):
    with pytest.raises(NoiseError, match="missing"):
        noise.read_density(tmp_path / "noise_amp_first", 27e9)


@pytest.mark.parametrize("text, message", [
    (" 2.70000000e+10  nan-ish \n", "unreadable"),
    (" 2.70000000e+10 \n", "one row"),
    ("", "one row"),
    (" 2.7e+10  1e-10 \n 2.7e+10  1e-10 \n", "one row"),
    (" 2.6e+10  1e-10 \n", "expected"),
    (" 2.7e+10  -1e-10 \n", "negative"),
])
def test_garbled_density_record_fails(tmp_path, text, message):
    path = tmp_path / "noise_amp_first"
    path.write_text(text)
    with pytest.raises(NoiseError, match=message):
        noise.read_density(path, 27e9)


def test_voltage_record_is_read(tmp_path):
    path = tmp_path / "pad_ac_1"
    path.write_text(" 2.7e+10  1.5 -0.5  2.7e+10  0.25 0.75 \n")
    assert np.allclose(noise.read_voltages(path, 27e9, 2), [1.5 - 0.5j, 0.25 + 0.75j])
    with pytest.raises(NoiseError, match="columns"):
        noise.read_voltages(path, 27e9, 3)


# ---------------------------------------------------------------------------
# Bench log checks
# ---------------------------------------------------------------------------

SPARSE_LOG = ("Doing analysis at TEMP = 85.000000 and TNOM = 27.000000\n"
              "Using SPARSE 1.3 as Direct Linear Solver\n")


def test_log_gives_the_analysis_temperature():
    assert bench.analysis_temperature(SPARSE_LOG * 3) == pytest.approx(358.15)


@pytest.mark.parametrize("log", [
    SPARSE_LOG.replace("SPARSE 1.3", "KLU"),
    SPARSE_LOG + "Doing analysis at TEMP = 27.000000 and TNOM = 27.000000\n",
    "",
])
def test_log_with_klu_or_no_single_temperature_fails(log):
    with pytest.raises(bench.BenchError):
        bench.analysis_temperature(log)
