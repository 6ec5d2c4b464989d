# ---------------------------------------------------------------------------
# test_model.py  cascade model against known networks
# ---------------------------------------------------------------------------
import numpy as np
import pytest

from fenstep import model
from fenstep.measure import MeasurementError, differential_figures, mixed_mode, planned_frequencies

FREQUENCY = planned_frequencies()
WEIGHTS = (8.0, 4.0, 0.5, 2.0, 1.0, 8.0, 8.0)
BITS = (4, 3, 0, 2, 1, 5, 5)


def matched_line(transmission):
    """Single-ended 4-port of two matched lines of the given complex transmission."""
    transmission = np.broadcast_to(np.asarray(transmission, dtype=complex), FREQUENCY.shape)
    # a trace of reflection keeps the return loss finite
    trace = np.full(FREQUENCY.shape, 1e-9, dtype=complex)
    return model._two_lines(trace, transmission, trace)


def pad(loss_db, delay=0.0):
    return matched_line(10 ** (-loss_db / 20) * np.exp(-2j * np.pi * FREQUENCY * delay))


def amplifier(gain_db):
    """Matched unilateral amplifier."""
    single = np.zeros(FREQUENCY.shape + (4, 4), dtype=complex)
    single[:, 2, 0] = single[:, 3, 1] = 10 ** (gain_db / 20)
    for port in range(4):
        single[:, port, port] = 1e-9
    return single


def ideal_chain(errors=None, ref_loss_db=0.5, gain_db=10.0):
    errors = errors or {}
    cells = [{"ref": pad(ref_loss_db), "att": pad(ref_loss_db + weight + errors.get(position, 0.0))}
             for position, weight in enumerate(WEIGHTS)]
    return model.Chain(FREQUENCY, cells, BITS, [0.0] * 8, 0.0, amplifier(gain_db))


# ---------------------------------------------------------------------------
# Known answers
# ---------------------------------------------------------------------------

def test_ideal_pads_give_exact_gain_and_no_error():
    figures = differential_figures(FREQUENCY, model.differential_chain(ideal_chain()))
    assert figures["ref_gain_db"] == pytest.approx(10.0 - 7 * 0.5, abs=1e-9)
    assert figures["rms_gain_error_db"] == pytest.approx(0.0, abs=1e-9)
    assert figures["rms_phase_deg"] == pytest.approx(0.0, abs=1e-9)


def test_one_bit_error_gives_its_rms_share():
    # the 4 dB cell is 0.2 dB heavy: the states holding b3 (32 of 63) are 0.2 dB low
    figures = differential_figures(FREQUENCY, model.differential_chain(ideal_chain({1: 0.2})))
    assert figures["rms_gain_error_db"] == pytest.approx(0.2 * np.sqrt(32 / 63), rel=1e-9)


def test_b5_drives_both_halves_of_the_16_db_bit():
    chain = ideal_chain()
    transmission = mixed_mode(model.single_ended_chain(chain, codes=[32]))[0][0, :, 1, 0]
    assert 20 * np.log10(abs(transmission[0])) == pytest.approx(10.0 - 3.5 - 16.0, abs=1e-9)


def test_lossless_lines_add_their_delays():
    blocks = [pad(0.0, 2e-12), pad(0.0, 3e-12)]
    joined = model.join(list(zip(blocks, model._line_ports(2))), ["0p", "0n", "2p", "2n"])
    expected = np.exp(-2j * np.pi * FREQUENCY * 5e-12)
    assert np.allclose(joined[:, 2, 0], expected)
    assert np.allclose(joined[:, 3, 1], expected)
    assert np.allclose(joined[:, 0, 0], 0.0)


def test_differential_and_single_ended_cascades_agree_without_mode_conversion():
    chain = model.Chain(FREQUENCY, ideal_chain().cells, BITS, [220e-12] + [150e-12] * 6 + [186e-12], 8e-15,
                        amplifier(10.0))
    differential = model.differential_chain(chain)
    single = mixed_mode(model.single_ended_chain(chain))[0]
    assert np.allclose(differential, single, atol=1e-12)


def test_series_coil_of_known_impedance():
    # 100 pH in each line: Zd = 2(jwL + R), S21 = 2 Zd0 / (Zd + 2 Zd0) with Zd0 = 100 ohm
    single = model.series_pair(np.array([27e9]), 100e-12)
    impedance = 2 * (1j * 2 * np.pi * 27e9 * 100e-12 + 2 * np.pi * 27e9 * 100e-12 / 12)
    differential, _ = mixed_mode(single)
    assert differential[0, 1, 0] == pytest.approx(200 / (impedance + 200))


# ---------------------------------------------------------------------------
# Faulty data
# ---------------------------------------------------------------------------

def swap_sides(single):
    order = [1, 0, 2, 3]
    return single[:, order][:, :, order]


def swap_ends(single):
    order = [2, 3, 0, 1]
    return single[:, order][:, :, order]


def test_cell_with_swapped_sides_is_caught():
    cells = ideal_chain().cells
    cells[3] = {"ref": swap_sides(cells[3]["ref"]), "att": cells[3]["att"]}
    with pytest.raises(MeasurementError, match="cell 3 ref"):
        model.Chain(FREQUENCY, cells, BITS, [0.0] * 8, 0.0, amplifier(10.0))


def test_amplifier_turned_round_is_caught():
    with pytest.raises(MeasurementError, match="amplifier"):
        model.Chain(FREQUENCY, ideal_chain().cells, BITS, [0.0] * 8, 0.0, swap_ends(amplifier(10.0)))


def test_cell_turned_round_moves_the_match():
    # an asymmetric cell (mismatched at one end) turned round moves the chain's input match
    cells = ideal_chain().cells
    skewed = pad(0.5)
    skewed[:, 0, 0] = skewed[:, 1, 1] = 0.2
    cells[0] = {"ref": skewed, "att": cells[0]["att"]}
    right = differential_figures(FREQUENCY, model.differential_chain(
        model.Chain(FREQUENCY, cells, BITS, [0.0] * 8, 0.0, amplifier(10.0))))
    cells[0] = {"ref": swap_ends(skewed), "att": cells[0]["att"]}
    wrong = differential_figures(FREQUENCY, model.differential_chain(
        model.Chain(FREQUENCY, cells, BITS, [0.0] * 8, 0.0, amplifier(10.0))))
    assert right["rl_in_min_db"] == pytest.approx(-20 * np.log10(0.2))
    assert wrong["rl_in_min_db"] > 60


def test_missing_state_fails():
    cells = ideal_chain().cells
    del cells[5]["att"]
    with pytest.raises(MeasurementError, match="cell 5 has no att state"):
        model.Chain(FREQUENCY, cells, BITS, [0.0] * 8, 0.0, amplifier(10.0))


def test_short_sweep_fails():
    cells = ideal_chain().cells
    cells[2] = {state: single[:-1] for state, single in cells[2].items()}
    with pytest.raises(MeasurementError, match="cell 2"):
        model.Chain(FREQUENCY, cells, BITS, [0.0] * 8, 0.0, amplifier(10.0))


def test_bits_must_cover_every_control():
    with pytest.raises(MeasurementError, match="bits"):
        model.Chain(FREQUENCY, ideal_chain().cells, (4, 3, 0, 2, 2, 5, 5), [0.0] * 8, 0.0, amplifier(10.0))


def test_join_rejects_a_dangling_port():
    with pytest.raises(MeasurementError, match="unwired"):
        model.join([(pad(1.0), ["0p", "0n", "1p", "1n"])], ["0p", "0n", "1p"])
