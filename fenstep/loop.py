# -----------------------------------------------------------------------------
# loop.py  loop gain arithmetic for the drive-rail regulator
# -----------------------------------------------------------------------------
import numpy as np

from .measure import MeasurementError


def tian_loop_gain(v_out, v_in, i_out, i_in):
    """Loop gain from a voltage and a current injection run at one break point.

    v_out and v_in are the voltages on either side of the probe source in the
    voltage run, i_out and i_in the currents leaving the injection node towards
    the loop output and towards the loop input in the current run.
    """
    voltage_gain = -np.asarray(v_out) / np.asarray(v_in)
    current_gain = np.asarray(i_out) / np.asarray(i_in)
    return (voltage_gain * current_gain - 1) / (voltage_gain + current_gain + 2)


def phase_margin(frequency, loop_gain):
    """Phase margin in degrees and unity-gain frequency of a return ratio T(f).

    The lowest margin over every unity crossing is returned. MeasurementError is
    raised when T has no crossing or crosses at either end of the sweep.
    """
    frequency = np.asarray(frequency, dtype=float)
    loop_gain = np.asarray(loop_gain, dtype=complex)
    if frequency.size < 3 or frequency.size != loop_gain.size:
        raise MeasurementError("loop gain data is missing")

    magnitude = 20 * np.log10(np.abs(loop_gain))
    phase = np.degrees(np.unwrap(np.angle(loop_gain)))
    sign = np.sign(magnitude)
    crossings = np.nonzero(sign[:-1] * sign[1:] <= 0)[0]
    if crossings.size == 0:
        raise MeasurementError("loop gain never crosses unity")
    if crossings[0] == 0 or crossings[-1] >= frequency.size - 2:
        raise MeasurementError("unity crossing at the edge of the sweep")

    margins, unity = [], []
    for index in crossings:
        span = magnitude[index + 1] - magnitude[index]
        fraction = 0.0 if span == 0 else -magnitude[index] / span
        log_f = np.log10(frequency[index]) + fraction * (np.log10(frequency[index + 1]) - np.log10(frequency[index]))
        crossing_phase = phase[index] + fraction * (phase[index + 1] - phase[index])
        margins.append(180.0 + crossing_phase)
        unity.append(10 ** log_f)
    worst = int(np.argmin(margins))
    return margins[worst], unity[worst]
