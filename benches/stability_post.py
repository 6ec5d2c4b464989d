#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# stability_post.py  mu factor of the driver amplifier
# ---------------------------------------------------------------------------
import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from fenstep.measure import MeasurementError, check_grid, worst_mu  # noqa: E402

START_HZ = 1e9
STEP_HZ = 1e9
POINTS = 100


def load(path):
    if not path.is_file():
        raise MeasurementError(f"{path} is missing")
    try:
        data = np.loadtxt(path, skiprows=1, ndmin=2)
    except ValueError as error:
        raise MeasurementError(f"{path}: unreadable ({error})") from None
    if data.shape[1] != 33:
        raise MeasurementError(f"{path} holds {data.shape[1]} columns, 33 expected")
    frequency = data[:, 0]
    check_grid(frequency, START_HZ + STEP_HZ * np.arange(POINTS), "stability sweep")
    return frequency, (data[:, 1::2] + 1j * data[:, 2::2]).reshape(-1, 4, 4)


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        frequency, single = load(folder / "stability_s.txt")
        worst, mu_dd, mu_cc = worst_mu(single)
    except MeasurementError as error:
        print(f"stability_post: {error}", file=sys.stderr)
        return 1
    print(f"mu_dd_min = {mu_dd.min():.4f}")
    print(f"mu_dd_min_ghz = {frequency[mu_dd.argmin()] / 1e9:.1f}")
    print(f"mu_cc_min = {mu_cc.min():.4f}")
    print(f"mu_cc_min_ghz = {frequency[mu_cc.argmin()] / 1e9:.1f}")
    print(f"mu_min = {worst:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
