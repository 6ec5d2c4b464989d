# ---------------------------------------------------------------------------
# stepped.py  stepped-power tone through a cubic of known P1dB
# ---------------------------------------------------------------------------
# The record follows the compress bench: short plateaus from -10 dBm, then
# long ones around the 1 dB point, each starting at a zero crossing. The
# output is half the EMF through y = x + c*x^3, whose fundamental gain is
# 1 + 0.75*c*A^2 exactly.
import numpy as np

from fenstep.compress import plans

PLAN = plans()[0]


def emf_amplitude(power_dbm):
    """Differential EMF amplitude for an available power into 100 ohm."""
    return np.sqrt(800 * 1e-3 * 10 ** (np.asarray(power_dbm) / 10))


def cubic_for(power_dbm, moved_db):
    """The c that moves the fundamental gain by moved_db at power_dbm."""
    return (10 ** (moved_db / 20) - 1) / (0.75 * emf_amplitude(power_dbm) ** 2)


def record(cubic, plan=PLAN, stop_s=None, points_per_period=40):
    period = 1 / plan.frequency
    stop = plan.stop() if stop_s is None else stop_s
    time = np.linspace(0, stop, int(round(stop / period)) * points_per_period + 1)
    index = np.minimum(np.searchsorted(plan.ends(), time, side="right"), plan.powers().size - 1)
    emf = emf_amplitude(plan.powers()[index]) * np.sin(2 * np.pi * plan.frequency * time)
    output = 0.5 * (emf + cubic * emf ** 3)
    return time, emf / 2, -emf / 2, output / 2, -output / 2
