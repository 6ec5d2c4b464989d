# ---------------------------------------------------------------------------
# compress.py  P1dB from a stepped-power transient record
# ---------------------------------------------------------------------------
import math
import re
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from .measure import MeasurementError, p1db
from .transient import TONE_HZ, differential_gain_db

# Bound on the slowest gate or inner-node time constant of the switch stacks.
# The compress deck carries its own copy, which read_tau takes.
TAU_S = 1e-9
SETTLE_TAUS = 5

_SCALE = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}


@dataclass(frozen=True)
class Plan:
    """Plateaus of one code in the compress bench: the values of its .param lines.

    A few short plateaus at low power give the small-signal gain. The large plateaus follow around the
    P1dB that the model predicts, each at least SETTLE_TAUS of the slowest time constant long."""

    first_large_dbm: float
    large_steps: int = 4
    large_step_db: float = 1.0
    tau_s: float = TAU_S
    frequency: float = TONE_HZ
    first_small_dbm: float = -10.0
    small_steps: int = 3
    small_periods: int = 10
    start_periods: int = 8
    window_periods: int = 4

    @property
    def large_periods(self):
        return math.ceil(SETTLE_TAUS * self.tau_s * self.frequency - 1e-6)

    def powers(self):
        return np.concatenate([self.first_small_dbm + np.arange(self.small_steps),
                               self.first_large_dbm + self.large_step_db * np.arange(self.large_steps)])

    def ends(self):
        """End of each plateau in s."""
        small = self.start_periods + self.small_periods * (np.arange(self.small_steps) + 1)
        large = small[-1] + self.large_periods * (np.arange(self.large_steps) + 1)
        return np.concatenate([small, large]) / self.frequency

    def windows(self):
        """Start of each plateau's window: the last periods of the plateau less one."""
        return self.ends() - (self.window_periods + 1) / self.frequency

    def stop(self):
        return self.ends()[-1]


def plans(tau_s=TAU_S):
    """Plan of each code. The CI run of c217717 put P1dB at 15.2 to 16.4 dBm in code 0, with up to 0.35 dB of
    expansion below it, and at 17.5 dBm to over 18 dBm in code 63, so six plateaus 1.5 dB apart cover every
    corner with a plateau to spare at each end."""
    return {0: Plan(12.5, large_steps=6, large_step_db=1.5, tau_s=tau_s),
            63: Plan(14.0, large_steps=6, large_step_db=1.5, tau_s=tau_s)}


def spice_number(text):
    match = re.fullmatch(r"([-+]?[0-9.]+(?:e[-+]?[0-9]+)?)(t|g|meg|k|m|u|n|p|f)?[a-z]*", text.strip().lower())
    if not match:
        raise MeasurementError(f"{text!r} is not a number")
    return float(match.group(1)) * _SCALE.get(match.group(2), 1.0)


def read_tau(deck):
    """The time constant that a compress or settle deck sets on its '.param tau=' line."""
    try:
        text = Path(deck).read_text()
    except OSError:
        raise MeasurementError(f"{deck} is missing") from None
    found = re.findall(r"^\.param\s+tau\s*=\s*(\S+)", text, flags=re.MULTILINE | re.IGNORECASE)
    if len(found) != 1:
        raise MeasurementError(f"{deck}: one '.param tau=' line is needed, found {len(found)}")
    return spice_number(found[0])


def compression_point(time, source_p, source_n, output_p, output_n, plan):
    """P1dB in dBm, and the gain of every plateau, from a record that must hold every planned plateau."""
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
    value = p1db(powers, gains, plan.powers(), plan.small_steps)
    return value, np.array(gains)
