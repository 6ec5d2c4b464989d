# ---------------------------------------------------------------------------
# curves.py  datasheet curves from bench records
# ---------------------------------------------------------------------------
from pathlib import Path

import numpy as np

from .compress import compression_point
from .measure import MeasurementError, check_grid, check_port_map, mixed_mode, planned_frequencies
from .records import read_real
from .sparams import read_states
from .transient import TONE_HZ, differential_gain_db, differential_tone


def chain_states(folder):
    """Frequency and Sdd (64, F, 2, 2) of one sparams run, after the bench's own grid and port-map checks."""
    frequency, single = read_states(folder)
    check_grid(frequency, planned_frequencies(), f"{folder} frequency grid")
    check_port_map(single[0])
    return frequency, mixed_mode(single)[0]


def compression_curve(path, plan):
    """Available input power and gain in dB of each plateau of one compress record, and its P1dB."""
    time, signals = read_real(Path(path), 4)
    value, gains = compression_point(time, *signals, plan=plan)
    return plan.powers(), gains, value


def settling_curve(edge_path, static_path, edge_s, after_s, static_start_s, window_periods, frequency=TONE_HZ):
    """Time from the edge to each window's centre, the window's gain in dB, and the end code's settled gain.

    Windows of window_periods step by one period over the edge record, which must reach past after_s."""
    time, signals = read_real(Path(edge_path), 4)
    static_time, static_signals = read_real(Path(static_path), 4)
    settled = differential_gain_db(static_time, *static_signals, static_start_s, window_periods, frequency)
    period = 1 / frequency
    if time[-1] < edge_s + after_s + window_periods * period:
        raise MeasurementError(f"{edge_path} ends at {time[-1]:.4g} s, before the window {after_s:.3g} s after the edge")
    # The bench raises its tone shortly before the window, so only windows of the full tone are kept.
    starts = np.arange(time[0], time[-1] - window_periods * period, period)
    level = np.array([abs(differential_tone(time, *signals[:2], start, window_periods, frequency)) for start in starts])
    starts = starts[level >= (1 - 1e-3) * level.max()]
    gains = np.array([differential_gain_db(time, *signals, start, window_periods, frequency) for start in starts])
    return starts + window_periods * period / 2 - edge_s, gains, settled
