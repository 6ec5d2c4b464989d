# ---------------------------------------------------------------------------
# test_compress.py  P1dB from curves and records of known answer
# ---------------------------------------------------------------------------
import numpy as np
import pytest
import stepped

from fenstep.compress import PLAN, compression_point
from fenstep.measure import MeasurementError, p1db

POWERS = np.arange(-10.0, 17.0)


def test_compression_crossing():
    gains = -0.1 * np.maximum(0, POWERS - 2)
    value, crossed = p1db(POWERS, gains, POWERS)
    assert crossed and value == pytest.approx(12.0)


def test_expansion_counts_as_well():
    gains = np.where(POWERS < 0, 0.0, POWERS / 2)
    gains[POWERS > 5] = 3.0
    value, crossed = p1db(POWERS, gains, POWERS)
    assert crossed and value == pytest.approx(2.0)


def test_earlier_of_expansion_and_compression():
    rising = np.where(POWERS > 4, 1.5, 0.0)
    falling = np.where(POWERS > 8, -1.5, 0.0)
    assert p1db(POWERS, rising + falling, POWERS)[0] < 5
    assert p1db(POWERS, np.where(POWERS > 4, -1.5, 0.0) + np.where(POWERS > 8, 3.0, 0.0), POWERS)[0] < 5


def test_bound_only_after_whole_sweep():
    value, crossed = p1db(POWERS, np.zeros_like(POWERS), POWERS)
    assert not crossed and value == 16.0


def test_truncated_sweep_fails():
    cut = POWERS <= 9
    with pytest.raises(MeasurementError, match="planned 27 power steps"):
        p1db(POWERS[cut], np.zeros(cut.sum()), POWERS)


def test_garbled_gain_fails():
    gains = np.zeros_like(POWERS)
    gains[5] = np.nan
    with pytest.raises(MeasurementError):
        p1db(POWERS, gains, POWERS)


@pytest.mark.parametrize("moved_db, at_dbm", [(-1.0, 6.0), (1.0, 3.0), (-1.0, 11.5)])
def test_record_of_known_cubic(moved_db, at_dbm):
    cubic = stepped.cubic_for(at_dbm, moved_db)
    value, crossed, gains = compression_point(*stepped.record(cubic))
    assert crossed
    assert value == pytest.approx(at_dbm, abs=0.15)
    first = 0.5 * (1 + 0.75 * cubic * stepped.emf_amplitude(PLAN.first_dbm) ** 2)
    assert gains[0] == pytest.approx(20 * np.log10(first), abs=1e-3)


def test_linear_record_gives_bound():
    value, crossed, _ = compression_point(*stepped.record(0.0))
    assert not crossed and value == pytest.approx(PLAN.powers()[-1])


def test_cut_record_fails():
    cut_periods = PLAN.start_periods + PLAN.periods_each * 19
    with pytest.raises(MeasurementError, match="planned 27 power steps"):
        compression_point(*stepped.record(0.0, stop_periods=cut_periods))
