# ---------------------------------------------------------------------------
# transient.py  tone gains of transient records
# ---------------------------------------------------------------------------
from .measure import MeasurementError, db, tone

TONE_HZ = 27e9


def differential_tone(time, signal_p, signal_n, start, periods=4, frequency=TONE_HZ):
    """Complex amplitude of the tone in signal_p - signal_n over one window."""
    return tone(time, signal_p - signal_n, frequency, start, periods)


def differential_gain_db(time, source_p, source_n, output_p, output_n, start, periods=4, frequency=TONE_HZ):
    """Gain in dB from the differential source EMF to the differential output over one window."""
    source = differential_tone(time, source_p, source_n, start, periods, frequency)
    output = differential_tone(time, output_p, output_n, start, periods, frequency)
    if abs(source) == 0:
        raise MeasurementError(f"no tone at the source in the window from {start:.4g} s")
    return float(db(output / source))
