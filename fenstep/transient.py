# ---------------------------------------------------------------------------
# transient.py  read transient records and take tone gains
# ---------------------------------------------------------------------------
import numpy as np

from .measure import MeasurementError, db, tone

TONE_HZ = 27e9


def read_record(path, signals):
    """Time and each signal of a wrdata file written as 'time value' pairs, one pair a signal."""
    try:
        table = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        raise MeasurementError(f"{path}: unreadable ({error})") from None
    if table.shape[1] != 2 * signals or table.shape[0] < 2:
        raise MeasurementError(f"{path}: {table.shape[1]} columns and {table.shape[0]} rows, {2 * signals} columns expected")
    time = table[:, 0]
    if np.any(np.diff(time) < 0):
        raise MeasurementError(f"{path}: time runs backwards")
    return time, [table[:, 2 * index + 1] for index in range(signals)]


def differential_gain_db(time, source_p, source_n, output_p, output_n, start, periods=4, frequency=TONE_HZ):
    """Gain in dB from the differential source EMF to the differential output over one window."""
    source = tone(time, source_p - source_n, frequency, start, periods)
    output = tone(time, output_p - output_n, frequency, start, periods)
    if abs(source) == 0:
        raise MeasurementError(f"no tone at the source in the window from {start:.4g} s")
    return float(db(output / source))
