#!/usr/bin/env python3
# -----------------------------------------------------------------------------
# drive_post.py  rail dip and settling after the common edges
# -----------------------------------------------------------------------------
import os
import sys

import numpy as np

TOLERANCE = 1e-3
EDGES = ((10e-9, 55e-9), (60e-9, 105e-9))


def main():
    path = os.path.join(os.environ.get("SIGNOFF_DIR", "."), "rail.txt")
    if not os.path.exists(path):
        print("rail.txt is missing", file=sys.stderr)
        return 1
    data = np.loadtxt(path)
    time, rail = data[:, 0], data[:, 1]

    dips, settles = [], []
    for edge, settled_at in EDGES:
        window = (time >= edge) & (time <= settled_at)
        if window.sum() < 10:
            print("too few points after the edge at %g s" % edge, file=sys.stderr)
            return 1
        final = np.interp(settled_at, time, rail)
        dips.append(final - rail[window].min())
        outside = np.nonzero(window & (np.abs(rail - final) > TOLERANCE))[0]
        settles.append(time[outside[-1] + 1] - edge if outside.size else 0.0)

    print("rail_dip_mv = %.3f" % (1e3 * max(dips)))
    print("rail_settle_ns = %.3f" % (1e9 * max(settles)))
    return 0


if __name__ == "__main__":
    sys.exit(main())
