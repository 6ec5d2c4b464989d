# ---------------------------------------------------------------------------
# cubic.py  records of a memoryless cubic, one and two tones
# ---------------------------------------------------------------------------
# The cell is y = a1 x + a3 x^3 on the voltage x at a matched 100 ohm input,
# which is half the EMF. The output is written as b port voltages, so the
# gain b/a is 2 y / EMF.
import numpy as np

from fenstep.distortion import CELL_PLAN, emf_amplitude


def stepped(a1, a3, plan=CELL_PLAN, stop_periods=None, points_per_period=64):
    period = 1 / plan.frequency
    total = plan.steps * plan.periods_each if stop_periods is None else stop_periods
    time = np.linspace(0, total * period, total * points_per_period + 1)
    index = np.clip(np.floor(time / (plan.periods_each * period)), 0, plan.steps - 1)
    emf = emf_amplitude(plan.first_dbm + plan.step_db * index) * np.sin(2 * np.pi * plan.frequency * time)
    output = a1 * emf / 2 + a3 * (emf / 2) ** 3
    return time, emf / 2, -emf / 2, output / 2, -output / 2


def two_tones(a1, a3, power_dbm, low_hz, high_hz, span, points=40001):
    time = np.linspace(0, span, points)
    emf = emf_amplitude(power_dbm) * (np.sin(2 * np.pi * low_hz * time) + np.sin(2 * np.pi * high_hz * time))
    output = a1 * emf / 2 + a3 * (emf / 2) ** 3
    return time, emf / 2, -emf / 2, output / 2, -output / 2
