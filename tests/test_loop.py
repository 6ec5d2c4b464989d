# ---------------------------------------------------------------------------
# test_loop.py  loop gain and phase margin of known loops
# ---------------------------------------------------------------------------
import numpy as np
import pytest
from scipy.optimize import brentq

from fenstep.loop import phase_margin, tian_loop_gain

FREQUENCY = np.logspace(1, 10, 451)


def two_pole(frequency, gain=1e4, first=1e3, second=3e6):
    s = 1j * np.asarray(frequency)
    return gain / ((1 + s / first) * (1 + s / second))


def exact_margin(**poles):
    unity = brentq(lambda f: abs(two_pole(f, **poles)) - 1, 1e3, 1e10)
    return 180 + np.degrees(np.angle(two_pole(unity, **poles))), unity


@pytest.mark.parametrize("second", [3e6, 1e7, 1e8])
def test_two_pole_margin(second):
    margin, unity = phase_margin(FREQUENCY, two_pole(FREQUENCY, second=second))
    expected_margin, expected_unity = exact_margin(second=second)
    assert margin == pytest.approx(expected_margin, abs=0.5)
    assert unity == pytest.approx(expected_unity, rel=0.03)


def test_margin_is_not_its_complement():
    margin, _ = phase_margin(FREQUENCY, two_pole(FREQUENCY, second=3e6))
    assert margin < 60


def shaped(low_margin_first):
    """|T| crosses 0 dB at 1e5, 1e6 and 1e7 Hz, with margins of 30 and 80 deg in the order asked."""
    position = np.log10(FREQUENCY)
    magnitude_db = np.interp(position, [1, 5, 6, 7, 10], [40, 0, 0, 0, -60])
    magnitude_db = np.where((position > 5) & (position < 6), 10 * np.sin(np.pi * (position - 5)), magnitude_db)
    magnitude_db = np.where((position > 6) & (position < 7), -10 * np.sin(np.pi * (position - 6)), magnitude_db)
    first, last = (-150.0, -100.0) if low_margin_first else (-100.0, -150.0)
    phase = np.interp(position, [1, 5, 6, 7, 10], [-90, first, -120, last, -180])
    return 10 ** (magnitude_db / 20) * np.exp(1j * np.radians(phase))


@pytest.mark.parametrize("low_margin_first", [True, False])
def test_worst_of_several_crossings_in_either_order(low_margin_first):
    margin, unity = phase_margin(FREQUENCY, shaped(low_margin_first))
    assert margin == pytest.approx(30.0, abs=0.5)
    assert unity == pytest.approx(1e5 if low_margin_first else 1e7, rel=0.05)


def test_no_crossing_fails():
    with pytest.raises(ValueError, match="never crosses"):
        phase_margin(FREQUENCY, np.full(FREQUENCY.size, 10.0 + 0j))


def test_crossing_at_sweep_edge_fails():
    cut = FREQUENCY <= 1.01e7
    with pytest.raises(ValueError, match="edge"):
        phase_margin(FREQUENCY[cut], two_pole(FREQUENCY[cut], second=1e8))


def test_missing_data_fails():
    with pytest.raises(ValueError):
        phase_margin(FREQUENCY[:2], two_pole(FREQUENCY[:2]))


def test_tian_with_either_ideal_side():
    loop = two_pole(FREQUENCY)
    stiff = np.full(FREQUENCY.size, 1e15)
    voltage_side = tian_loop_gain(-loop, np.ones_like(loop), stiff, np.ones_like(loop))
    current_side = tian_loop_gain(-stiff, np.ones_like(loop), loop, np.ones_like(loop))
    assert np.allclose(voltage_side, loop, rtol=1e-6, atol=1e-12)
    assert np.allclose(current_side, loop, rtol=1e-6, atol=1e-12)
