#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# loop_post.py  drive-rail loop gain and phase margin
# ---------------------------------------------------------------------------
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

import numpy as np  # noqa: E402

from fenstep.loop import phase_margin, tian_loop_gain  # noqa: E402
from fenstep.measure import MeasurementError  # noqa: E402
from fenstep.post import run  # noqa: E402
from fenstep.records import read_complex  # noqa: E402


def figures(folder):
    frequency, voltages = read_complex(folder / "loop_voltage.txt", 2)
    frequency_current, currents = read_complex(folder / "loop_current.txt", 1)
    if frequency.size != frequency_current.size or not np.allclose(frequency, frequency_current):
        raise MeasurementError("the two runs differ in frequency")
    i_probe = currents[:, 0]

    # i(vprobe) flows from the loop input side into the injection node
    loop_gain = tian_loop_gain(voltages[:, 0], voltages[:, 1], 1 + i_probe, -i_probe)
    if loop_gain[0].real <= 0:
        raise MeasurementError("loop gain is not negative feedback at the lowest frequency")
    margin, unity = phase_margin(frequency, loop_gain)
    return {
        "loop_gain_db": 20 * np.log10(abs(loop_gain[0])),
        "unity_gain_mhz": unity / 1e6,
        "phase_margin_deg": margin,
    }


if __name__ == "__main__":
    sys.exit(run("loop_post", figures))
