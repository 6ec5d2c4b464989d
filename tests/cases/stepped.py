# ---------------------------------------------------------------------------
# stepped.py  stepped-power tone through a cubic of known P1dB
# ---------------------------------------------------------------------------
# The record follows the compress bench: plateaus 1 dB apart from the plan's
# first power, each starting at a zero crossing. The output is half the EMF
# through y = x + c*x^3, whose fundamental gain is 1 + 0.75*c*A^2 exactly.
import numpy as np

from fenstep.compress import PLAN


def emf_amplitude(power_dbm):
    """Differential EMF amplitude for an available power into 100 ohm."""
    return np.sqrt(800 * 1e-3 * 10 ** (np.asarray(power_dbm) / 10))


def cubic_for(power_dbm, moved_db):
    """The c that moves the fundamental gain by moved_db at power_dbm."""
    return (10 ** (moved_db / 20) - 1) / (0.75 * emf_amplitude(power_dbm) ** 2)


def record(cubic, plan=PLAN, stop_periods=None, points_per_period=80):
    period = 1 / plan.frequency
    total = plan.start_periods + plan.periods_each * plan.steps if stop_periods is None else stop_periods
    time = np.linspace(0, total * period, total * points_per_period + 1)
    step = np.clip(np.floor(np.maximum(0, time - plan.start_periods * period) / (plan.periods_each * period)), 0, plan.steps - 1)
    envelope = emf_amplitude(plan.first_dbm + step)
    emf = envelope * np.sin(2 * np.pi * plan.frequency * time)
    output = 0.5 * (emf + cubic * emf ** 3)
    return time, emf / 2, -emf / 2, output / 2, -output / 2
