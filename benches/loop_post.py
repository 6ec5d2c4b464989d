#!/usr/bin/env python3
# -----------------------------------------------------------------------------
# loop_post.py  drive-rail loop gain and phase margin
# -----------------------------------------------------------------------------
import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
from fenstep.loop import phase_margin, tian_loop_gain  # noqa: E402


def load(name):
    path = os.path.join(os.environ.get("SIGNOFF_DIR", "."), name)
    if not os.path.exists(path):
        raise ValueError("%s is missing" % name)
    data = np.atleast_2d(np.loadtxt(path))
    # wrdata writes a frequency, real, imaginary triple for each vector
    frequency = data[:, 0]
    vectors = [data[:, 3 * k + 1] + 1j * data[:, 3 * k + 2] for k in range(data.shape[1] // 3)]
    return frequency, vectors


def main():
    try:
        frequency, (v_out, v_in) = load("loop_voltage.txt")
        frequency_current, (i_probe,) = load("loop_current.txt")
        if frequency.size != frequency_current.size or not np.allclose(frequency, frequency_current):
            raise ValueError("the two runs differ in frequency")
        # i(vprobe) flows from the loop input side into the injection node
        loop_gain = tian_loop_gain(v_out, v_in, 1 + i_probe, -i_probe)
        if loop_gain[0].real <= 0:
            raise ValueError("loop gain is not negative feedback at the lowest frequency")
        margin, unity = phase_margin(frequency, loop_gain)
    except ValueError as error:
        print("loop_post: %s" % error, file=sys.stderr)
        return 1

    print("loop_gain_db = %.2f" % (20 * np.log10(abs(loop_gain[0]))))
    print("unity_gain_mhz = %.3f" % (unity / 1e6))
    print("phase_margin_deg = %.2f" % margin)
    return 0


if __name__ == "__main__":
    sys.exit(main())
