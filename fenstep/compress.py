# ---------------------------------------------------------------------------
# compress.py  P1dB from a stepped-power transient record
# ---------------------------------------------------------------------------
from dataclasses import dataclass

import numpy as np

from .measure import MeasurementError, p1db
from .transient import TONE_HZ, differential_gain_db


@dataclass(frozen=True)
class Plan:
    """Plateaus of the compress bench: the values of its .param line."""

    frequency: float = TONE_HZ
    first_dbm: float = -10.0
    steps: int = 27
    periods_each: int = 10
    start_periods: int = 8
    window_periods: int = 4

    def powers(self):
        return self.first_dbm + np.arange(self.steps)

    def windows(self):
        """Start of each plateau's window: the last periods of the plateau less one."""
        period = 1 / self.frequency
        ends = (self.start_periods + self.periods_each * (np.arange(self.steps) + 1)) * period
        return ends - (self.window_periods + 1) * period


PLAN = Plan()


def compression_point(time, source_p, source_n, output_p, output_n, plan=PLAN):
    """P1dB in dBm, whether it crossed, and the gain of each plateau that the record holds whole."""
    time = np.asarray(time, dtype=float)
    period = 1 / plan.frequency
    gains, powers = [], []
    for power, start in zip(plan.powers(), plan.windows()):
        if start + plan.window_periods * period > time[-1] + 1e-15:
            break
        gains.append(differential_gain_db(time, source_p, source_n, output_p, output_n, start, plan.window_periods, plan.frequency))
        powers.append(power)
    if not gains:
        raise MeasurementError("the record holds no whole plateau")
    value, crossed = p1db(powers, gains, plan.powers())
    return value, crossed, np.array(gains)
