# ---------------------------------------------------------------------------
# test_distortion.py  cubic terms, cascade and IIP3 of known answer
# ---------------------------------------------------------------------------
import cubic
import numpy as np
import pytest

from fenstep import distortion
from fenstep.distortion import CELL_PLAN, Cubic, Curve
from fenstep.measure import MeasurementError

A1 = 0.6
IIP3_DBM = 25.0
LOW_HZ, HIGH_HZ, SPAN = 26.5e9, 27.5e9, 2e-9


def a3_for(iip3_dbm, sign):
    """a3 of y = a1 x + a3 x^3 whose textbook IIP3, x^2 = 4 a1 / (3 |a3|) across 100 ohm, is iip3_dbm."""
    amplitude_squared = 2 * 100 * distortion.watts(iip3_dbm)
    return sign * 4 * A1 / (3 * amplitude_squared)


def fitted(a3, plan=CELL_PLAN):
    gains = distortion.plateau_gains(*cubic.stepped(A1, a3, plan), plan)
    return gains, distortion.fit_cubic(plan.powers(), gains, plan.powers())


def matched(gain):
    return np.array([[0, gain], [gain, 0]], dtype=complex)


# ---------------------------------------------------------------------------
# One cell
# ---------------------------------------------------------------------------

@pytest.mark.parametrize("sign", [-1, 1])
def test_cubic_term_of_memoryless_cell(sign):
    a3 = a3_for(IIP3_DBM, sign)
    _, fit = fitted(a3)
    # gain 1 + 0.75 (a3/a1) x^2 with x^2 = 200 P
    assert fit.c.real == pytest.approx(150 * a3 / A1, rel=0.01)
    assert abs(fit.c.imag) < 1e-3 * abs(fit.c)
    assert abs(fit.g0) == pytest.approx(A1, rel=1e-4)
    assert fit.iip3_dbm() == pytest.approx(IIP3_DBM, abs=0.05)


def test_iip3_relation_against_two_tones():
    a3 = a3_for(IIP3_DBM, -1)
    _, fit = fitted(a3)
    record = cubic.two_tones(A1, a3, -10.0, LOW_HZ, HIGH_HZ, SPAN)
    low, high, worst = distortion.two_tone_iip3(*record, LOW_HZ, HIGH_HZ, 0.0, SPAN, -10.0)
    assert low == pytest.approx(IIP3_DBM, abs=0.05)
    assert high == pytest.approx(IIP3_DBM, abs=0.05)
    assert worst == pytest.approx(fit.iip3_dbm(), abs=0.1)


def test_cubic_p1db_is_textbook():
    c = -1 / distortion.watts(IIP3_DBM)
    assert distortion.cubic_p1db(c) == pytest.approx(IIP3_DBM + 10 * np.log10(1 - 10 ** (-1 / 20)), abs=1e-6)
    assert distortion.cubic_p1db(-c) == pytest.approx(IIP3_DBM + 10 * np.log10(10 ** (1 / 20) - 1), abs=1e-6)


def test_curve_p1db_of_one_cell():
    a3 = a3_for(20.0, -1)
    gains, fit = fitted(a3)
    value = distortion.chain_p1db([Curve(CELL_PLAN.powers(), gains, fit)], [1.0])
    # the cubic alone gives 1 dB at IIP3 - 9.64 dB; the plateau interpolation adds a little
    assert value == pytest.approx(20.0 + 10 * np.log10(1 - 10 ** (-1 / 20)), abs=0.1)


# ---------------------------------------------------------------------------
# Cascade
# ---------------------------------------------------------------------------

def test_two_matched_stages_sum_their_cubic_terms():
    first, second = 0.5, 0.8
    waves, through = distortion.incident_waves([matched(first), matched(second)], [0, 1])
    assert waves == pytest.approx([1.0, first])
    assert through == pytest.approx(first * second)
    terms = [Cubic(1, -2.0 + 0.5j, 0, 5, 0), Cubic(1, -3.0, 0, 5, 0)]
    assert distortion.chain_cubic(terms, waves) == pytest.approx(-2.0 + 0.5j - 3.0 * first ** 2)
    assert distortion.iip3_dbm(distortion.chain_cubic(terms, waves)) == pytest.approx(
        10 * np.log10(1e3 / abs(-2.75 + 0.5j)))


def test_wave_between_mismatched_stages():
    rho, gamma, gain = 0.3, -0.4j, 0.7
    first = np.array([[0.1, gain], [gain, rho]], dtype=complex)
    second = np.array([[gamma, 0.5], [0.5, 0.0]], dtype=complex)
    waves, through = distortion.incident_waves([first, second], [1])
    assert waves[0] == pytest.approx(gain / (1 - rho * gamma))
    assert through == pytest.approx(gain * 0.5 / (1 - rho * gamma))


def test_later_stage_counts_less():
    # swapping the stages must change the sum: the weight follows the loss before each stage
    terms = [Cubic(1, -1.0, 0, 5, 0), Cubic(1, -4.0, 0, 5, 0)]
    waves, _ = distortion.incident_waves([matched(0.5), matched(0.5)], [0, 1])
    assert distortion.chain_cubic(terms, waves) == pytest.approx(-2.0)
    assert distortion.chain_cubic(terms[::-1], waves) == pytest.approx(-4.25)


# ---------------------------------------------------------------------------
# Records that must fail
# ---------------------------------------------------------------------------

def test_cut_record_fails():
    cut = CELL_PLAN.periods_each * (CELL_PLAN.steps - 1) + 2
    with pytest.raises(MeasurementError, match="record stops"):
        distortion.plateau_gains(*cubic.stepped(A1, a3_for(IIP3_DBM, -1), stop_periods=cut), CELL_PLAN)


def test_missing_plateau_fails():
    gains, _ = fitted(a3_for(IIP3_DBM, -1))
    kept = np.arange(CELL_PLAN.steps) != 6
    with pytest.raises(MeasurementError, match="planned 14 plateaus"):
        distortion.fit_cubic(CELL_PLAN.powers()[kept], gains[kept], CELL_PLAN.powers())


def test_garbled_gain_fails():
    gains, _ = fitted(a3_for(IIP3_DBM, -1))
    gains[3] = np.nan
    with pytest.raises(MeasurementError, match="finite"):
        distortion.fit_cubic(CELL_PLAN.powers(), gains, CELL_PLAN.powers())


def test_silent_source_fails():
    time, emf_p, emf_n, out_p, out_n = cubic.stepped(A1, a3_for(IIP3_DBM, -1))
    with pytest.raises(MeasurementError, match="EMF"):
        distortion.plateau_gains(time, emf_p, 0 * emf_n, out_p, out_n, CELL_PLAN)


def test_curve_too_short_for_p1db_fails():
    gains, fit = fitted(a3_for(40.0, -1))
    with pytest.raises(MeasurementError, match="curve ends"):
        distortion.chain_p1db([Curve(CELL_PLAN.powers(), gains, fit)], [1.0])


def test_two_tone_window_not_whole_fails():
    record = cubic.two_tones(A1, a3_for(IIP3_DBM, -1), -10.0, LOW_HZ, HIGH_HZ, SPAN)
    with pytest.raises(MeasurementError, match="periods"):
        distortion.two_tone_iip3(*record, LOW_HZ, HIGH_HZ, 0.0, 0.95 * SPAN, -10.0)


def test_linear_cell_has_no_intercept():
    with pytest.raises(MeasurementError):
        distortion.iip3_dbm(0)


def test_node_factor_against_port_voltage():
    source, load, change = 0.3 - 0.2j, 0.15 + 0.1j, 1e-6
    voltage = lambda reflection: (1 + reflection) / (1 - source * reflection)
    matched_change = change / (1 + load)
    line_change = (voltage(load + change) - voltage(load)) / voltage(load)
    assert distortion.node_factor(source, load) * matched_change == pytest.approx(line_change, rel=1e-4)
    assert distortion.node_factor(0, load) == 1


def test_load_term_adds_to_the_line():
    terms = [Cubic(1, -1.0, 0, 5, 0)]
    load = (Cubic(1, 40.0 + 20j, 0, 5, 0), 0.2, 0.5)
    assert distortion.chain_cubic(terms, [1.0], load) == pytest.approx(-1.0 + 0.5 * (40 + 20j) * 0.04)
