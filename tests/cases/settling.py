# ---------------------------------------------------------------------------
# settling.py  settle records of known gain after an edge
# ---------------------------------------------------------------------------
# The records follow the settle bench: the edge at 0.5 ns, the tone raised
# over 0.2 ns from 19.5 ns, the window at 20.5 ns. The gain in dB moves from
# the start code's to the end code's with one time constant.
import numpy as np

EDGE_S = 0.5e-9
TONE_ON_S = 19.5e-9
TONE_RAMP_S = 0.2e-9
STOP_S = 20.7e-9
AMPLITUDE = 44.7e-3
FREQUENCY = 27e9


def gain_db(code):
    """Settled gain of a code, 0.5 dB a code below an arbitrary reference."""
    return -3.8 - 0.5 * code


def record(path, start_code, end_code, settling_s=None, stop_s=STOP_S, ramp_s=TONE_RAMP_S, step_s=1e-12):
    """Write time, sp, sn, outp, outn as wrdata does; without settling_s the record is static at end_code."""
    time = np.arange(0, stop_s + step_s / 2, step_s)
    ramp = np.clip((time - TONE_ON_S) / ramp_s, 0, 1)
    emf = AMPLITUDE * 0.5 * (1 - np.cos(np.pi * ramp)) * np.sin(2 * np.pi * FREQUENCY * time)
    if settling_s is None:
        gain = np.full_like(time, gain_db(end_code))
    else:
        left = np.where(time < EDGE_S, 1.0, np.exp(-(time - EDGE_S) / settling_s))
        gain = gain_db(end_code) + (gain_db(start_code) - gain_db(end_code)) * left
    # Half the EMF reaches the matched load, with a fixed phase lag.
    output = 10 ** (gain / 20) * AMPLITUDE * 0.5 * (1 - np.cos(np.pi * ramp)) * np.sin(2 * np.pi * FREQUENCY * time - 1.0)
    columns = [time, emf, time, -emf, time, output / 2, time, -output / 2]
    np.savetxt(path, np.column_stack(columns), fmt="%.12e")


def expected_error_db(start_code, end_code, settling_s, after_s=20e-9, window_s=4 / FREQUENCY):
    """Gain error in the middle of the window, which a slow exponential makes the window's own to well under 1 %."""
    middle = EDGE_S + after_s + window_s / 2
    return abs(gain_db(start_code) - gain_db(end_code)) * np.exp(-(middle - EDGE_S) / settling_s)
