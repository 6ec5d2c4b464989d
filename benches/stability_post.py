#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# stability_post.py  mu factor of the driver amplifier
# ---------------------------------------------------------------------------
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

import numpy as np  # noqa: E402

from fenstep.measure import check_grid, worst_mu  # noqa: E402
from fenstep.post import run  # noqa: E402
from fenstep.sparams import read_record  # noqa: E402

START_HZ = 1e9
STEP_HZ = 1e9
POINTS = 100


def figures(folder):
    frequency, single = read_record(folder / "stability_s.txt")
    check_grid(frequency, START_HZ + STEP_HZ * np.arange(POINTS), "stability sweep")
    worst, mu_dd, mu_cc = worst_mu(single)
    return {
        "mu_dd_min": mu_dd.min(),
        "mu_dd_min_ghz": frequency[mu_dd.argmin()] / 1e9,
        "mu_cc_min": mu_cc.min(),
        "mu_cc_min_ghz": frequency[mu_cc.argmin()] / 1e9,
        "mu_min": worst,
    }


if __name__ == "__main__":
    sys.exit(run("stability_post", figures))
